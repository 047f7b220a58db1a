keitrimmixer model fit: switch channel current against gate voltage
.include $ROOT/blocks/ktm_quad.spice
.param vcs=0.25 vif=0.78

* sources at V_CS and drains at the IF common mode, one gate swept with the other off
Vglp glp 0 0
Vgln gln 0 0
Vcsp csp 0 {vcs}
Vcsn csn 0 {vcs}
Vifp ifp 0 {vif}
Vifn ifn 0 {vif}
Xsw glp gln csp csn ifp ifn 0 ktm_switches

.control
set wr_singlescale
set wr_vecnames
* GLP drives M3 (IFP from CSP) and M6 (IFN from CSN)
dc Vglp 0 1.3 0.01
let m3 = -i(vifp)
let m6 = -i(vifn)
wrdata switch_glp.txt m3 m6
* GLN drives M4 (IFN from CSP) and M5 (IFP from CSN)
alter Vglp dc = 0
dc Vgln 0 1.3 0.01
let m4 = -i(vifn)
let m5 = -i(vifp)
wrdata switch_gln.txt m4 m5
.endc
.end
