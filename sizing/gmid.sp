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
vr6 rp r6 0
vr7 rp r7 0
xr1 r1 0 0 rppd w=0.5u l=6.225u
xr2 r2 0 0 rppd w=0.5u l=9.57u
xr3 r3 0 0 rppd w=0.5u l=10.25u
xr4 r4 0 0 rppd w=8u l=15.06u
xr5 r5 0 0 rppd w=50u l=4.73u
xr6 r6 0 0 rppd w=0.5u l=2.185u
xr7 r7 0 0 rppd w=8u l=12.055u
vc cp 0 dc 0 ac 1
vc1 cp c1 0
vc2 cp c2 0
vc3 cp c3 0
xc1 c1 0 cap_cmim w=31.57u l=31.57u
xc2 c2 0 cap_cmim w=36.46u l=36.46u
xc3 c3 0 cap_cmim w=63.19u l=63.19u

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

* RPPD AND CMIM
save i(vr1) i(vr2) i(vr3) i(vr4) i(vr5) i(vr6) i(vr7) i(vc1) i(vc2) i(vc3)
dc vr 0.05 0.2 0.05
wrdata rppd.dat i(vr1) i(vr2) i(vr3) i(vr4) i(vr5) i(vr6) i(vr7)
ac dec 1 1meg 100meg
let cmim1 = imag(i(vc1)) / (2 * pi * frequency)
let cmim2 = imag(i(vc2)) / (2 * pi * frequency)
let cmim3 = imag(i(vc3)) / (2 * pi * frequency)
wrdata cmim.dat cmim1 cmim2 cmim3
.endc
.end
