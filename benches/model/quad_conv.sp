keitrimmixer model fit: quad conversion of a current tone at the CS nodes
.include $ROOT/blocks/ktm_quad.spice
.param rsrc=100 flo=2.4e9 plo=2 phlo=0
.param ftone=2.405e9 itone=20u isw=1m vcs=0.25 vif=0.78 vlb=0.8 c_cs=0.3p g_out=1m

.include $ROOT/benches/lo_source.inc
Vlb lb 0 {vlb}

* CS NODES: THE TRANSCONDUCTOR AS A CURRENT WITH ITS OUTPUT ADMITTANCE, PLUS THE DRAWN WIRING
Icsp csp 0 dc {isw} sin({isw} {itone} {ftone})
Icsn csn 0 dc {isw} sin({isw} {-itone} {ftone})
Ccsp csp 0 {c_cs}
Ccsn csn 0 {c_cs}
Vcsr csr 0 {vcs}
Rcsp csp csr {1/g_out}
Rcsn csn csr {1/g_out}

* IF HELD AT ITS COMMON MODE
Vifp ifp 0 {vif}
Vifn ifn 0 {vif}
Xquad lop lon lb csp csn ifp ifn 0 ktm_quad

.save i(vifp) i(vifn) i(vlop) v(xquad.lcp) v(xquad.glp) v(xquad.gln) v(lop) v(lon) v(csp)
.control
tran 10p 240n 0 10p
linearize
let iif = i(vifn) - i(vifp)
let vg = v(xquad.glp) - v(xquad.gln)
let vlo = v(lop) - v(lon)
let vcs = v(csp)
let vlop = v(lop)
let vlcp = v(xquad.lcp)
let vglp = v(xquad.glp)
let ilop = -i(vlop)
set wr_singlescale
set wr_vecnames
wrdata quad_out.txt iif vg vlo vcs vlop vlcp vglp ilop
.endc
.end
