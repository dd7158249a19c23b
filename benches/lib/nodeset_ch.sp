* nodeset_ch: operating-point hints for benches that hold the channel as XCH, included.
* The preamp has more than one DC solution while the solver homes in (both outputs at
* a rail with its PMOS pair off): start near the intended state, the preamp's tt
* operating point rounded (as in benches/blocks/pre_nodeset.sp).
.nodeset v(xch.xproc.v1p)=1.65 v(xch.xproc.v1n)=1.65 v(xch.xproc.xpre.xa)=1.25 v(xch.xproc.xpre.xb)=1.25
.nodeset v(xch.xproc.xpre.ya)=0.93 v(xch.xproc.xpre.yb)=0.93 v(xch.xproc.xpre.xpa)=2.02 v(xch.xproc.xpre.xpb)=2.02 v(xch.xproc.xpre.tail)=2.45
.nodeset v(xch.xproc.xpre.pa)=1.6 v(xch.xproc.xpre.pb)=1.6 v(xch.xproc.xpre.la)=0.45 v(xch.xproc.xpre.lb)=0.45 v(xch.xproc.xpre.vbl)=1.53
.nodeset v(xch.xproc.xpre.cd1)=1.0 v(xch.xproc.xpre.cd2)=1.2 v(xch.xproc.xpre.ct)=0.6 v(xch.xproc.xpre.cms)=1.65 v(xch.xproc.xpre.vcn)=1.64
.nodeset v(xch.xproc.xpre.ni)=1.38 v(xch.xproc.xpre.nsd)=1.45
