mux_bbm: mux3 and mux2 break-before-make gap and mode-change time
* mux3: inputs 1.5 V (LIN), 1.1 V (EXP), 1.9 V (CLAMP) each through 5 kohm; OUT into
* 9.95 kohm to 1.4 V (the power amplifier's Ri and summing node).
* mux2: IN_A 1.4125 V, IN_B 1.36 V, each a 30 kohm ladder tap with 10 pF; OUT loaded by
* 2 pF (the power amplifiers' input gates, an estimate); SEL = SEL_EXP or SEL_CLAMP.
* Edges (DVDD level, 0.5 ns): 2 us SEL_EXP up (lin->exp), 4 us down (exp->lin),
* 6 us SEL_CLAMP up (lin->clamp), 8 us down (clamp->lin).
* A switch counts as open once its NMOS gate is below 0.8 V and its PMOS gate above
* 2.5 V (no gate drive for any signal in 0.8..2.5 V), and as conducting once either
* crosses back. gap = first conduction of the new switch - full opening of the old one.
* settle: from the SEL edge (DVDD/2) until OUT stays within 1 mV of its final value.
Vdd vdd 0 {vdd}
Vdv dvdd 0 {dvdd}
Ve se 0 PWL(0 0 2u 0 2.0005u {dvdd} 4u {dvdd} 4.0005u 0)
Vc sc 0 PWL(0 0 6u 0 6.0005u {dvdd} 8u {dvdd} 8.0005u 0)
Bcm scm 0 V = max(v(se), v(sc))
Vl1 l1 0 1.5
Ve1 e1 0 1.1
Vc1 c1 0 1.9
Rl l1 inl 5k
Re e1 ine 5k
Rc c1 inc 5k
Vsum sum 0 1.4
Ri out sum 9.95k
X1 inl ine inc out se sc vdd dvdd 0 mux3
Va va 0 1.4125
Vb vb 0 1.36
Ra va ina 30k
Rb vb inb 30k
Cta ina 0 10p
Ctb inb 0 10p
X2 ina inb ref scm vdd dvdd 0 mux2
Cref ref 0 2p
.control
set num_threads=1
save v(dvdd) v(out) v(ref) v(se) v(sc) v(x1.xswl.g) v(x1.xswl.gb) v(x1.xswe.g) v(x1.xswe.gb) v(x1.xswc.g) v(x1.xswc.gb) v(x2.xswa.g) v(x2.xswa.gb) v(x2.xswb.g) v(x2.xswb.gb)
tran 0.1n 10u 0 0.1n
let hd = v(dvdd)[0]/2
set hd = "$&hd"
let k = 0
foreach tr l2e e2l l2c c2l
  if k = 0
    set old = x1.xswl
    set new = x1.xswe
    set o2 = x2.xswa
    set n2 = x2.xswb
    set sel = se
    set edge = rise
  end
  if k = 1
    set old = x1.xswe
    set new = x1.xswl
    set o2 = x2.xswb
    set n2 = x2.xswa
    set sel = se
    set edge = fall
  end
  if k = 2
    set old = x1.xswl
    set new = x1.xswc
    set o2 = x2.xswa
    set n2 = x2.xswb
    set sel = sc
    set edge = rise
  end
  if k = 3
    set old = x1.xswc
    set new = x1.xswl
    set o2 = x2.xswb
    set n2 = x2.xswa
    set sel = sc
    set edge = fall
  end
  let t0 = 2u + 2u*k - 10n
  let tend = t0 + 1.9u
  set t0 = "$&t0"
  meas tran tsel when v($sel)=$hd $edge=1 td=$t0
  meas tran tog when v({$old}.g)=0.8 fall=1 td=$t0
  meas tran topb when v({$old}.gb)=2.5 rise=1 td=$t0
  meas tran tng when v({$new}.g)=0.8 rise=1 td=$t0
  meas tran tnpb when v({$new}.gb)=2.5 fall=1 td=$t0
  meas tran tog2 when v({$o2}.g)=0.8 fall=1 td=$t0
  meas tran topb2 when v({$o2}.gb)=2.5 rise=1 td=$t0
  meas tran tng2 when v({$n2}.g)=0.8 rise=1 td=$t0
  meas tran tnpb2 when v({$n2}.gb)=2.5 fall=1 td=$t0
  let gap = (min(tng, tnpb) - max(tog, topb))*1e9
  let gap2 = (min(tng2, tnpb2) - max(tog2, topb2))*1e9
  let ton = (min(tng, tnpb) - tsel)*1e9
  let ton2 = (min(tng2, tnpb2) - tsel)*1e9
  let ton3v2 = ton2 - ton
  echo "bbm_gap_mux3_{$tr}_ns = $&gap"
  echo "bbm_gap_mux2_{$tr}_ns = $&gap2"
  echo "sel_to_close_mux3_{$tr}_ns = $&ton"
  echo "sel_to_close_mux2_{$tr}_ns = $&ton2"
  echo "close_mux2_minus_mux3_{$tr}_ns = $&ton3v2"
* settling of OUT and REF to 1 mV: last sample outside the band, before tend
  let tf = tend - 20n
  set tf = "$&tf"
  meas tran nfin find v(out) at=$tf
  meas tran nfin2 find v(ref) at=$tf
  let win = (time gt tsel) * (time lt tend)
  let ls = vecmax(win * time * (abs(v(out) - nfin) gt 1m))
  let ls2 = vecmax(win * time * (abs(v(ref) - nfin2) gt 1m))
  let st = (ls - tsel)*1e9
  let st2 = (ls2 - tsel)*1e9
  echo "settle_1mv_mux3_{$tr}_ns = $&st"
  echo "settle_1mv_mux2_{$tr}_ns = $&st2"
  echo "out_final_mux3_{$tr}_v = $&nfin"
  echo "out_final_mux2_{$tr}_v = $&nfin2"
  let k = k + 1
end
.endc
.end
