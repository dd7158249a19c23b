* pre_op: preamp operating point in the channel's loads (as pre_ac): CMFB and load nodes,
* printed for design checks (currents of the CMFB branches, node voltages)
VDD vdd 0 {vdd}
VCMS vcm 0 dc {vcm}
IIB ib 0 10u
CINP vcm inp 0.5u
CINN vcm inn 0.5u
XDUT inp inn vcm v1p v1n ib vdd 0 preamp
XDIV v1p v1n v2p v2n v1ps v1ns vocm 0 divider
VREF ref 0 1.41
RL1 v2p ref 9.95k
RL2 v2n ref 9.95k
RL3 v1ps ref 9.95k
RL4 v1ns ref 9.95k
RL5 vocm ref 9.95k
.include "$ROOT/benches/blocks/pre_nodeset.sp"
.option itl1=1000
.control
set num_threads=1
save all
op
let cm_err_mv = ((v(v1p)+v(v1n))/2 - v(vcm))*1000
echo "cm_err_mv = $&cm_err_mv"
let vcd1 = v(xdut.cd1)
let vcd2 = v(xdut.cd2)
let vct = v(xdut.ct)
let vla = v(xdut.la)
let vya = v(xdut.ya)
let vdl = v(xdut.dl)
let vpa = v(xdut.pa)
let vxpa = v(xdut.xpa)
let vni = v(xdut.ni)
let vnsd = v(xdut.nsd)
echo "cd1_v = $&vcd1"
echo "cd2_v = $&vcd2"
echo "ct_v = $&vct"
echo "la_v = $&vla"
echo "ya_v = $&vya"
echo "dl_v = $&vdl"
echo "pa_v = $&vpa"
echo "xpa_v = $&vxpa"
echo "ni_v = $&vni"
echo "nsd_v = $&vnsd"
let ism = @m.xdut.xmisa.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6
let gsm = @m.xdut.xmisa.msky130_fd_pr__pfet_g5v0d10v5[gm]*1e6
let ifm = @m.xdut.xmija.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6
let gfm = @m.xdut.xmija.msky130_fd_pr__pfet_g5v0d10v5[gm]*1e6
let gc1 = @m.xdut.xmc1.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e6
let ic1 = @m.xdut.xmc1.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let ilf = @m.xdut.xmlfa.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
echo "i_slow_inj_ua = $&ism"
echo "gm_slow_inj_us = $&gsm"
echo "i_fast_inj_ua = $&ifm"
echo "gm_fast_inj_us = $&gfm"
echo "i_mc1_ua = $&ic1"
echo "gm_mc1_us = $&gc1"
echo "i_load_ua = $&ilf"
let ic2 = @m.xdut.xmc2.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let isc1 = @m.xdut.xmsc1.msky130_fd_pr__pfet_g5v0d10v5[id]*1e9
let isc2 = @m.xdut.xmsc2.msky130_fd_pr__pfet_g5v0d10v5[id]*1e9
let isn2 = @m.xdut.xmsn2.msky130_fd_pr__nfet_g5v0d10v5[id]*1e9
let vgs1 = v(xdut.cms) - v(xdut.ct)
let vgs2 = v(vcm) - v(xdut.ct)
echo "i_mc2_ua = $&ic2"
echo "i_msc1_na = $&isc1"
echo "i_msc2_na = $&isc2"
echo "i_msn2_na = $&isn2"
echo "vgs_mc1_v = $&vgs1"
echo "vgs_mc2_v = $&vgs2"
let g_xma1 = @m.xdut.xma1.msky130_fd_pr__pfet_g5v0d10v5[gds]*1e9
let m_xma1 = @m.xdut.xma1.msky130_fd_pr__pfet_g5v0d10v5[gm]*1e6
let i_xma1 = @m.xdut.xma1.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6
echo "xma1 gds_ns=$&g_xma1 gm_us=$&m_xma1 id_ua=$&i_xma1"
let g_xmka = @m.xdut.xmka.msky130_fd_pr__pfet_g5v0d10v5[gds]*1e9
let m_xmka = @m.xdut.xmka.msky130_fd_pr__pfet_g5v0d10v5[gm]*1e6
let i_xmka = @m.xdut.xmka.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6
echo "xmka gds_ns=$&g_xmka gm_us=$&m_xmka id_ua=$&i_xmka"
let g_xmnka = @m.xdut.xmnka.msky130_fd_pr__nfet_g5v0d10v5[gds]*1e9
let m_xmnka = @m.xdut.xmnka.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e6
let i_xmnka = @m.xdut.xmnka.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
echo "xmnka gds_ns=$&g_xmnka gm_us=$&m_xmnka id_ua=$&i_xmnka"
let g_xmlfa = @m.xdut.xmlfa.msky130_fd_pr__nfet_g5v0d10v5[gds]*1e9
let m_xmlfa = @m.xdut.xmlfa.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e6
let i_xmlfa = @m.xdut.xmlfa.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
echo "xmlfa gds_ns=$&g_xmlfa gm_us=$&m_xmlfa id_ua=$&i_xmlfa"
let g_xmlfa2 = @m.xdut.xmlfa2.msky130_fd_pr__nfet_g5v0d10v5[gds]*1e9
let m_xmlfa2 = @m.xdut.xmlfa2.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e6
let i_xmlfa2 = @m.xdut.xmlfa2.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
echo "xmlfa2 gds_ns=$&g_xmlfa2 gm_us=$&m_xmlfa2 id_ua=$&i_xmlfa2"
let g_xmija = @m.xdut.xmija.msky130_fd_pr__pfet_g5v0d10v5[gds]*1e9
let m_xmija = @m.xdut.xmija.msky130_fd_pr__pfet_g5v0d10v5[gm]*1e6
let i_xmija = @m.xdut.xmija.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6
echo "xmija gds_ns=$&g_xmija gm_us=$&m_xmija id_ua=$&i_xmija"
let g_xmisa = @m.xdut.xmisa.msky130_fd_pr__pfet_g5v0d10v5[gds]*1e9
let m_xmisa = @m.xdut.xmisa.msky130_fd_pr__pfet_g5v0d10v5[gm]*1e6
let i_xmisa = @m.xdut.xmisa.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6
echo "xmisa gds_ns=$&g_xmisa gm_us=$&m_xmisa id_ua=$&i_xmisa"
let g_xmxa = @m.xdut.xmxa.msky130_fd_pr__pfet_g5v0d10v5[gds]*1e9
let m_xmxa = @m.xdut.xmxa.msky130_fd_pr__pfet_g5v0d10v5[gm]*1e6
let i_xmxa = @m.xdut.xmxa.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6
echo "xmxa gds_ns=$&g_xmxa gm_us=$&m_xmxa id_ua=$&i_xmxa"
let g_xmcpa = @m.xdut.xmcpa.msky130_fd_pr__pfet_g5v0d10v5[gds]*1e9
let m_xmcpa = @m.xdut.xmcpa.msky130_fd_pr__pfet_g5v0d10v5[gm]*1e6
let i_xmcpa = @m.xdut.xmcpa.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6
echo "xmcpa gds_ns=$&g_xmcpa gm_us=$&m_xmcpa id_ua=$&i_xmcpa"
let g_xmcna = @m.xdut.xmcna.msky130_fd_pr__nfet_g5v0d10v5[gds]*1e9
let m_xmcna = @m.xdut.xmcna.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e6
let i_xmcna = @m.xdut.xmcna.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
echo "xmcna gds_ns=$&g_xmcna gm_us=$&m_xmcna id_ua=$&i_xmcna"
let g_xmala = @m.xdut.xmala.msky130_fd_pr__nfet_g5v0d10v5[gds]*1e9
let m_xmala = @m.xdut.xmala.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e6
let i_xmala = @m.xdut.xmala.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
echo "xmala gds_ns=$&g_xmala gm_us=$&m_xmala id_ua=$&i_xmala"
let g_xmn2a = @m.xdut.xmn2a.msky130_fd_pr__nfet_g5v0d10v5[gds]*1e9
let m_xmn2a = @m.xdut.xmn2a.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e6
let i_xmn2a = @m.xdut.xmn2a.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
echo "xmn2a gds_ns=$&g_xmn2a gm_us=$&m_xmn2a id_ua=$&i_xmn2a"
let g_xmp2a = @m.xdut.xmp2a.msky130_fd_pr__pfet_g5v0d10v5[gds]*1e9
let m_xmp2a = @m.xdut.xmp2a.msky130_fd_pr__pfet_g5v0d10v5[gm]*1e6
let i_xmp2a = @m.xdut.xmp2a.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6
echo "xmp2a gds_ns=$&g_xmp2a gm_us=$&m_xmp2a id_ua=$&i_xmp2a"
.endc
.end
