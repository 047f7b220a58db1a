keitrimmixer sg13_lv gm/ID tables, tt 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

* SLOW AND FAST SWITCH COPIES
* Each corner section is loaded inside its own subcircuit, so its parameters stay local to it.
.subckt ron_ss d g s
.lib cornerMOSlv.lib mos_ss
xs d g s s sg13_lv_pmos w=10u l=0.13u ng=2
.ends ron_ss
.subckt ron_ff d g s
.lib cornerMOSlv.lib mos_ff
xs d g s s sg13_lv_pmos w=10u l=0.13u ng=2
.ends ron_ff

* NMOS, FOUR FINGERS OF WIDTH finger
.param finger=2
vgn gn 0 0.6
vdn dn 0 0.2
xn013 dn gn 0 0 sg13_lv_nmos w={4*finger*1u} l=0.13u ng=4
xn020 dn gn 0 0 sg13_lv_nmos w={4*finger*1u} l=0.2u ng=4
xn026 dn gn 0 0 sg13_lv_nmos w={4*finger*1u} l=0.26u ng=4
xn050 dn gn 0 0 sg13_lv_nmos w={4*finger*1u} l=0.5u ng=4
xn100 dn gn 0 0 sg13_lv_nmos w={4*finger*1u} l=1u ng=4

* PMOS, SAME GEOMETRY, MIRRORED BIAS
egp gp 0 gn 0 -1
edp dp 0 dn 0 -1
xp013 dp gp 0 0 sg13_lv_pmos w={4*finger*1u} l=0.13u ng=4
xp020 dp gp 0 0 sg13_lv_pmos w={4*finger*1u} l=0.2u ng=4
xp026 dp gp 0 0 sg13_lv_pmos w={4*finger*1u} l=0.26u ng=4
xp050 dp gp 0 0 sg13_lv_pmos w={4*finger*1u} l=0.5u ng=4
xp100 dp gp 0 0 sg13_lv_pmos w={4*finger*1u} l=1u ng=4

* PMOS SWITCH ON-RESISTANCE
vgr gr 0 -1.2
vdr dr 0 -0.02
xrtt dr gr 0 0 sg13_lv_pmos w=10u l=0.13u ng=2
xrss dr gr 0 ron_ss
xrff dr gr 0 ron_ff

* PASSIVES AT THE SIZES USED
* sizing/size.py refuses any rppd or cap_cmim size that is not measured here.
vr rp 0 0.1
vr1 rp r1 0
vr2 rp r2 0
vr3 rp r3 0
vr4 rp r4 0
vr5 rp r5 0
xr1 r1 0 0 rppd w=0.5u l=6.225u
xr2 r2 0 0 rppd w=0.5u l=10.25u
xr3 r3 0 0 rppd w=8u l=15.06u
xr4 r4 0 0 rppd w=50u l=4.73u
xr5 r5 0 0 rppd w=8u l=8.205u
vc cp 0 dc 0 ac 1
vc1 cp c1 0
vc2 cp c2 0
vc3 cp c3 0
xc1 c1 0 cap_cmim w=31.57u l=31.57u
xc2 c2 0 cap_cmim w=36.46u l=36.46u
xc3 c3 0 cap_cmim w=63.19u l=63.19u

* LB STACK AT THE SIZES USED
* The replica switch over the triode device (XMLR over XMCR), fed the bias current, at a range of
* triode widths. sizing/size.py takes XMCR's width for the V_CS target from these stacks.
ilb 0 lbm 50u
vlb lbm 0 0
flb1 0 lb1 vlb 1
xlbr1 lb1 lb1 cs1 0 sg13_lv_nmos w=3.665u l=0.26u
xlbt1 cs1 lb1 0 0 sg13_lv_nmos w=0.6u l=0.5u
flb2 0 lb2 vlb 1
xlbr2 lb2 lb2 cs2 0 sg13_lv_nmos w=3.665u l=0.26u
xlbt2 cs2 lb2 0 0 sg13_lv_nmos w=0.7u l=0.5u
flb3 0 lb3 vlb 1
xlbr3 lb3 lb3 cs3 0 sg13_lv_nmos w=3.665u l=0.26u
xlbt3 cs3 lb3 0 0 sg13_lv_nmos w=0.8u l=0.5u
flb4 0 lb4 vlb 1
xlbr4 lb4 lb4 cs4 0 sg13_lv_nmos w=3.665u l=0.26u
xlbt4 cs4 lb4 0 0 sg13_lv_nmos w=0.9u l=0.5u
flb5 0 lb5 vlb 1
xlbr5 lb5 lb5 cs5 0 sg13_lv_nmos w=3.665u l=0.26u
xlbt5 cs5 lb5 0 0 sg13_lv_nmos w=1u l=0.5u
flb6 0 lb6 vlb 1
xlbr6 lb6 lb6 cs6 0 sg13_lv_nmos w=3.665u l=0.26u
xlbt6 cs6 lb6 0 0 sg13_lv_nmos w=1.1u l=0.5u
flb7 0 lb7 vlb 1
xlbr7 lb7 lb7 cs7 0 sg13_lv_nmos w=3.665u l=0.26u
xlbt7 cs7 lb7 0 0 sg13_lv_nmos w=1.2u l=0.5u
flb8 0 lb8 vlb 1
xlbr8 lb8 lb8 cs8 0 sg13_lv_nmos w=3.665u l=0.26u
xlbt8 cs8 lb8 0 0 sg13_lv_nmos w=1.3u l=0.5u
flb9 0 lb9 vlb 1
xlbr9 lb9 lb9 cs9 0 sg13_lv_nmos w=3.665u l=0.26u
xlbt9 cs9 lb9 0 0 sg13_lv_nmos w=1.4u l=0.5u

.control
set wr_singlescale
set wr_vecnames
set numdgt = 9
set quantities = ( ids gm gds cgs cgd cgb cgg cdd cgsol cgdol vth vdss )

* GM/ID SWEEPS
* The finger width moves the threshold by tens of mV (narrow-width effect), so the tables
* cover it, and each finger width reloads the circuit.
foreach width 1 2 4 6 8 10
  alterparam finger = $width
  reset
  foreach dev xn013 xn020 xn026 xn050 xn100
    foreach q $quantities
      save @n.{$dev}.nsg13_lv_nmos[{$q}]
    end
  end
  foreach dev xp013 xp020 xp026 xp050 xp100
    foreach q $quantities
      save @n.{$dev}.nsg13_lv_pmos[{$q}]
    end
  end
  foreach vds 0.2 0.5
    alter vdn dc = $vds
    dc vgn 0.1 1.2 0.01
    foreach dev xn013 xn020 xn026 xn050 xn100
      set op = n.{$dev}.nsg13_lv_nmos
      wrdata mos_{$dev}_f{$width}_vds{$vds}.dat @{$op}[ids] @{$op}[gm] @{$op}[gds] @{$op}[cgs] @{$op}[cgd] @{$op}[cgb] @{$op}[cgg] @{$op}[cdd] @{$op}[cgsol] @{$op}[cgdol] @{$op}[vth] @{$op}[vdss]
    end
    foreach dev xp013 xp020 xp026 xp050 xp100
      set op = n.{$dev}.nsg13_lv_pmos
      wrdata mos_{$dev}_f{$width}_vds{$vds}.dat @{$op}[ids] @{$op}[gm] @{$op}[gds] @{$op}[cgs] @{$op}[cgd] @{$op}[cgb] @{$op}[cgg] @{$op}[cdd] @{$op}[cgsol] @{$op}[cgdol] @{$op}[vth] @{$op}[vdss]
    end
  end
end

* LINEARITY OVER TEMPERATURE
* A 2 mV gate step leaves the third derivative's fit window at 24 mV.
alterparam finger = 2
reset
alter vdn dc = 0.2
save @n.xn013.nsg13_lv_nmos[ids] @n.xn020.nsg13_lv_nmos[ids] @n.xn026.nsg13_lv_nmos[ids] @n.xn050.nsg13_lv_nmos[ids] @n.xn100.nsg13_lv_nmos[ids]
foreach celsius -20 27 85
  option temp=$celsius
  dc vgn 0.2 1.0 0.002
  wrdata lin_t{$celsius}.dat @n.xn013.nsg13_lv_nmos[ids] @n.xn020.nsg13_lv_nmos[ids] @n.xn026.nsg13_lv_nmos[ids] @n.xn050.nsg13_lv_nmos[ids] @n.xn100.nsg13_lv_nmos[ids]
end
option temp=27

* SWITCH ON-RESISTANCE
save @n.xrtt.nsg13_lv_pmos[ids] @n.xrss.n.xs.nsg13_lv_pmos[ids] @n.xrff.n.xs.nsg13_lv_pmos[ids]
foreach celsius -20 27 85
  option temp=$celsius
  dc vgr -1.26 -1.13 0.06
  wrdata ron_t{$celsius}.dat @n.xrtt.nsg13_lv_pmos[ids] @n.xrss.n.xs.nsg13_lv_pmos[ids] @n.xrff.n.xs.nsg13_lv_pmos[ids]
end
option temp=27

* LB STACK
save v(lb1) v(cs1) v(lb2) v(cs2) v(lb3) v(cs3) v(lb4) v(cs4) v(lb5) v(cs5) v(lb6) v(cs6) v(lb7) v(cs7) v(lb8) v(cs8) v(lb9) v(cs9)
dc ilb 40u 60u 10u
wrdata lb_stack.dat v(lb1) v(cs1) v(lb2) v(cs2) v(lb3) v(cs3) v(lb4) v(cs4) v(lb5) v(cs5) v(lb6) v(cs6) v(lb7) v(cs7) v(lb8) v(cs8) v(lb9) v(cs9)

* RPPD AND CMIM
save i(vr1) i(vr2) i(vr3) i(vr4) i(vr5) i(vc1) i(vc2) i(vc3)
dc vr 0.05 0.2 0.05
wrdata rppd.dat i(vr1) i(vr2) i(vr3) i(vr4) i(vr5)
ac dec 1 1meg 100meg
let cmim1 = imag(i(vc1)) / (2 * pi * frequency)
let cmim2 = imag(i(vc2)) / (2 * pi * frequency)
let cmim3 = imag(i(vc3)) / (2 * pi * frequency)
wrdata cmim.dat cmim1 cmim2 cmim3
.endc
.end
