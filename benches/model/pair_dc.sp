keitrimmixer model fit: pair drain current against the gate and drain excursions
.include $ROOT/blocks/ktm_gm.spice
.param vgb=0.5 vcs=0.25

* each gate at GB plus a swept excursion, each drain at V_CS plus a swept excursion
Vgb gb 0 {vgb}
Vup gp gb 0
Vun gn gb 0
Vcs cs 0 {vcs}
Vwp csp cs 0
Vwn csn cs 0
Xpair gp gn csp csn 0 ktm_pair

.control
set wr_singlescale
set wr_vecnames
* gate sweep inside, drain sweep outside
dc Vup -0.04 0.04 0.004 Vwp -0.2 0.15 0.01
let idp = i(vwp)
wrdata pair_p.txt idp
dc Vun -0.04 0.04 0.004 Vwn -0.2 0.15 0.01
let idn = i(vwn)
wrdata pair_n.txt idn
.endc
.end
