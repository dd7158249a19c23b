* proc_nodeset: operating-point hints for benches that hold the processor as XPROC, included.
* The preamp has more than one DC solution while the solver homes in: start near the
* intended state, the preamp's tt operating point rounded (benches/blocks/pre_nodeset.sp).
.nodeset v(xproc.v1p)=1.65 v(xproc.v1n)=1.65 v(xproc.xpre.xa)=1.25 v(xproc.xpre.xb)=1.25 v(inp)=1.25 v(inn)=1.25
.nodeset v(xproc.xpre.ya)=0.93 v(xproc.xpre.yb)=0.93 v(xproc.xpre.xpa)=2.02 v(xproc.xpre.xpb)=2.02 v(xproc.xpre.tail)=2.45
.nodeset v(xproc.xpre.pa)=1.6 v(xproc.xpre.pb)=1.6 v(xproc.xpre.la)=0.45 v(xproc.xpre.lb)=0.45 v(xproc.xpre.vbl)=1.53
.nodeset v(xproc.xpre.cd1)=1.0 v(xproc.xpre.cd2)=1.2 v(xproc.xpre.ct)=0.6 v(xproc.xpre.cms)=1.65 v(xproc.xpre.vcn)=1.64
.nodeset v(xproc.xpre.ni)=1.38 v(xproc.xpre.nsd)=1.45
