keitrimmixer model fit: one switch swept over gate and drain, its current and gate capacitance
.include $ROOT/blocks/ktm_quad.spice
.param vcs=0.40 dvs=0.08 fcap=10e6

* control scripts read parameters from sources
Vdvs pdvs 0 {dvs}
Vfcap pfcap 0 {fcap}

* GLP drives M3 (IFP from CSP) and M6 (IFN from CSN), biased alike, GLN holds M4 and M5 off
* Each drain sits on its own source above node ref, so the drain and source currents are read apart
Vg glp 0 dc 0 ac 1
Vgn gln 0 0
Vcsp csp 0 {vcs}
Vcsn csn 0 {vcs}
Vref ref 0 {vcs}
Vdp ifp ref 0
Vdn ifn ref 0
Xsw glp gln csp csn ifp ifn 0 ktm_switches

.control
set wr_singlescale
set wr_vecnames
let source = @vcsp[dc]
let offset = @vdvs[dc]
let fcap = @vfcap[dc]

* DRAIN CURRENT, GATE INSIDE, DRAIN OUTSIDE, AT THREE SOURCE VOLTAGES
let index = 0
while index < 3
  let vs = source + offset * (index - 1)
  alter vcsp dc = vs
  alter vcsn dc = vs
  alter vref dc = vs
  dc vg 0 1.3 0.02 vdp 0 0.5 0.01
  let vgate = v(glp)
  let vdrain = v(ifp)
  let vsource = v(csp)
  let id = -i(vdp)
  if index = 0
    wrdata switch_2d_0.txt vgate vdrain vsource id
  end
  if index = 1
    wrdata switch_2d_1.txt vgate vdrain vsource id
  end
  if index = 2
    wrdata switch_2d_2.txt vgate vdrain vsource id
  end
  destroy $curplot
  let index = index + 1
end

* SOURCE SWEPT AT HELD GATE AND DRAIN
* The drain sits at V_CS plus 0.05 to 0.45 V, and the source moves 0.1 V either side of V_CS in 2 mV
* steps, which gives the source curvature and its change with the drain that the law is fitted on.
let index = 0
while index < 9
  let vdv = source + 0.05 + 0.05 * index
  alter vref dc = vdv
  alter vcsn dc = source
  let vlow = source - 0.1
  let vhigh = source + 0.1
  dc vcsp $&vlow $&vhigh 0.002 vg 0.3 1.3 0.025
  let vgate = v(glp)
  let vdrain = v(ifp)
  let vsource = v(csp)
  let id = -i(vdp)
  wrdata switch_src_{$&index}.txt vgate vdrain vsource id
  destroy $curplot
  let index = index + 1
end

* GATE CAPACITANCE BY SMALL SIGNAL, SOURCE AT V_CS
* Per switch: cgg from the gate current halved (M3 and M6), csg and cdg from M3's own source and drain
alter vcsp dc = source
alter vcsn dc = source
alter vref dc = source
let gates = 27
let drains = 4
let count = gates * drains
let cap_vg = vector(count)
let cap_vd = vector(count)
let cap_gg = vector(count)
let cap_sg = vector(count)
let cap_dg = vector(count)
let omega = 2 * pi * fcap
let point = 0
let drain = 0
while drain < drains
  let vds = 0.1 * drain
  if drain > 0
    let vds = 0.06 + 0.08 * drain
  end
  alter vdp dc = vds
  alter vdn dc = vds
  let gate = 0
  while gate < gates
    let vgv = 0.05 * gate
    alter vg dc = vgv
    set previous = $curplot
    ac lin 1 $&fcap $&fcap
    strcmp unchanged $curplot $previous
    if $unchanged = 0
      echo "switch_2d error: ac run failed at gate $&vgv V, drain $&vds V"
      quit 1
    end
    let ggpoint = imag(-i(vg)) / omega / 2
    let sgpoint = imag(i(vcsp)) / omega
    let dgpoint = imag(i(vdp)) / omega
    set acplot = $curplot
    setplot const
    let cap_vg[point] = vgv
    let cap_vd[point] = source + vds
    let cap_gg[point] = {$acplot}.ggpoint
    let cap_sg[point] = {$acplot}.sgpoint
    let cap_dg[point] = {$acplot}.dgpoint
    destroy $acplot
    let point = point + 1
    let gate = gate + 1
  end
  let drain = drain + 1
end

* wrdata writes a vector of the const plot as one value, so the record gets a plot of its own
setplot new
let cap_index = vector(count)
let cgate = const.cap_vg
let cdrain = const.cap_vd
let cgg = const.cap_gg
let csg = const.cap_sg
let cdg = const.cap_dg
setscale cap_index
wrdata switch_2d_cap.txt cgate cdrain cgg csg cdg
.endc
.end
