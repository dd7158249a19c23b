pa_drive: output drive within 0.2 V of each rail (R8)
* One amplifier (poweramp: pa_fb + pa_ota), input overdriven through 5.05 kohm so the loop
* saturates; OUT held by a source at VSUP - 0.2 V (sourcing) or 0.2 V (sinking); the current
* into that source is the drive reached. Rails: VSUP 1.4 V (VDD of the corner), VSUP = VDD of the
* corner, and VSUP = VDD = 3.6 V. Also printed: MP's gate (node A) and MN's gate (node B), and the
* stage-2 pull-down that drives A (MSA): Vds and Vdsat, saturated while Vds > Vdsat.
.include $ROOT/cells/poweramp.spice
* ib: the current the bias cell sinks from IB1 and IB2 (10 uA; 6 uA at ss, 16 uA at ff: run with --at ib=...)
.param ib=10u
.param vsupp=1.4 vdp={vdd} vf=1.2 vi=0
VDD vdd 0 {vdp}
VSUP vsup 0 {vsupp}
VREF ref 0 1.41
VIN vin 0 {vi}
RS vin in 5.05k
VF out 0 {vf}
IB1 ib1 0 {ib}
IB2 ib2 0 {ib}
XA in ref out ib1 ib2 vdd vsup 0 poweramp
.control
set num_threads=1
op
let vdc = v(vdd)
set vdcs = "$&vdc"
foreach cs 1 2 3
  if $cs = 1
    set vs = 1.4
    set vd = $vdcs
  end
  if $cs = 2
    set vs = $vdcs
    set vd = $vdcs
  end
  if $cs = 3
    set vs = 3.6
    set vd = 3.6
  end
  foreach dir 1 2
    if $dir = 1
      let vfo = $vs - 0.2
      let vio = 0
    else
      let vfo = 0.2
      let vio = 2.5
    end
    set vfs = "$&vfo"
    set vis = "$&vio"
    alterparam vsupp = $vs
    alterparam vdp = $vd
    alterparam vf = $vfs
    alterparam vi = $vis
    reset
    op
    let iout = i(VF)*1e3
    let va = v(xa.x2.a)
    let vb = v(xa.x2.b)
    let vdsa = @m.xa.x2.xmsa.msky130_fd_pr__nfet_g5v0d10v5[vds]
    let vdsata = @m.xa.x2.xmsa.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    echo "case = $cs"
    echo "vsup_v = $vs"
    echo "vout_v = $vfs"
    if $dir = 1
      echo "isrc_ma = $&iout"
    else
      let isnk = -iout
      echo "isnk_ma = $&isnk"
    end
    echo "vgate_mp_v = $&va"
    echo "vgate_mn_v = $&vb"
    echo "msa_vds_v = $&vdsa"
    echo "msa_vdsat_v = $&vdsata"
  end
end
.endc
.end
