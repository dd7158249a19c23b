* pre_nodeset: operating-point hints for benches that hold the preamp as XDUT (included).
* The preamp has more than one DC solution while the solver homes in (both outputs at a
* rail with the PMOS pair off is escaped only by the anti-latch devices): start near the
* intended state. Values are the tt operating point, rounded.
.nodeset v(v1p)=1.65 v(v1n)=1.65 v(xdut.xa)=1.25 v(xdut.xb)=1.25 v(inp)=1.25 v(inn)=1.25
.nodeset v(xdut.ya)=0.93 v(xdut.yb)=0.93 v(xdut.xpa)=2.02 v(xdut.xpb)=2.02 v(xdut.tail)=2.45
.nodeset v(xdut.pa)=1.6 v(xdut.pb)=1.6 v(xdut.la)=0.45 v(xdut.lb)=0.45 v(xdut.vbl)=1.53
.nodeset v(xdut.cd1)=1.0 v(xdut.cd2)=1.2 v(xdut.ct)=0.6 v(xdut.cms)=1.65 v(xdut.vcn)=1.64
.nodeset v(xdut.ni)=1.38 v(xdut.nsd)=1.45
