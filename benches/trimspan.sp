keitrimmixer trim span bench: ktm_load alone at DC over all 64 trim codes
* signoff supplies only the listed cells (ktm_core, ktm_bias) that a deck instantiates, so the block
* file of ktm_load is included here. Its figures come from the schematic.
.include $ROOT/blocks/ktm_load.spice
Vdd vdd 0 {vdd}
Xdut ifp ifn t5 t4 t3 t2 t1 t0 vdd 0 ktm_load

* LOAD CURRENT
Iifp ifp 0 0.85m
Iifn ifn 0 0.85m

* TRIM BITS
Vt5 t5s 0 0
Vt4 t4s 0 0
Vt3 t3s 0 0
Vt2 t2s 0 0
Vt1 t1s 0 0
Vt0 t0s 0 0
Rt5 t5s t5 1k
Rt4 t4s t4 1k
Rt3 t3s t3 1k
Rt2 t2s t2 1k
Rt1 t1s t1 1k
Rt0 t0s t0 1k

.save v(vdd) v(ifp) v(ifn) v(xdut.xp) v(xdut.up0)
.control
let supply = @vdd[dc]
let iload = @iifp[dc]
let rifp = vector(64)
let rifn = vector(64)
let rtrim = vector(64)
let vswitch = 0

* CODE LOOP
* Word W = c + 32 runs 0..63, so index W holds signed code c = W - 32.
let word = 0
while word < 64
  alter vt5 dc = supply * floor(word / 32)
  alter vt4 dc = supply * (floor(word / 16) - 2 * floor(word / 32))
  alter vt3 dc = supply * (floor(word / 8) - 2 * floor(word / 16))
  alter vt2 dc = supply * (floor(word / 4) - 2 * floor(word / 8))
  alter vt1 dc = supply * (floor(word / 2) - 2 * floor(word / 4))
  alter vt0 dc = supply * (word - 2 * floor(word / 2))

  * An operating point that fails leaves the previous plot current, so compare names.
  set previous = $curplot
  op
  strcmp unchanged $curplot $previous
  if $unchanged = 0
    echo "trimspan error: operating point failed at word $&word"
    quit 1
  end

  let ifppoint = (v(vdd) - v(ifp)) / iload
  let ifnpoint = (v(vdd) - v(ifn)) / iload
  let trimpoint = (v(vdd) - v(xdut.xp)) / iload
  let switchpoint = v(vdd) - v(xdut.up0)
  set point = $curplot
  setplot const
  let rifp[word] = {$point}.ifppoint
  let rifn[word] = {$point}.ifnpoint
  let rtrim[word] = {$point}.trimpoint
  if word = 63
    let vswitch = {$point}.switchpoint
  end
  destroy $point
  let word = word + 1
end

* PER-CODE RECORD, READ BY THE MODEL FIT
* wrdata writes a vector of the const plot as one value, so the record gets a plot with the word as scale
set codeplot = $curplot
setplot new
let trim_word = vector(64)
let rifp_code = const.rifp
let rifn_code = const.rifn
setscale trim_word
set wr_singlescale
set wr_vecnames
wrdata trimspan_codes.txt rifp_code rifn_code
setplot $codeplot

* RESULT CHECKS
let rlow = vecmin(rifp)
let rhigh = vecmax(rifp)
if vecmin(rifn) < rlow
  let rlow = vecmin(rifn)
end
if vecmax(rifn) > rhigh
  let rhigh = vecmax(rifn)
end
if rlow < 100 or rhigh > 2000
  echo "trimspan error: load resistance out of range, $&rlow to $&rhigh ohm"
  quit 1
end
if vecmin(rtrim) <= 0 or vswitch <= 0
  echo "trimspan error: no drop across Rt or the bit 0 switch"
  quit 1
end

* IMBALANCE AND STEPS
let rmean = (rifp + rifn) / 2
let imbalance = 100 * (rifp - rifn) / rmean
let steps = vector(63)
let nonmonotonic = 0
let index = 0
while index < 63
  let steps[index] = imbalance[index + 1] - imbalance[index]
  if steps[index] >= 0
    let nonmonotonic = nonmonotonic + 1
  end
  let index = index + 1
end

* FIGURES
* The unit follows from the conductance that the full IFP bank adds across Rt, and its switch from
* the share of the Rt drop that falls across bit 0.
let span_pos = vecmax(imbalance)
let span_neg = -vecmin(imbalance)
let step_max = vecmax(abs(steps))
let step_mid = abs(steps[31])
let rl_mid = rmean[32]
let runit = 63 / (1 / rtrim[63] - 1 / rtrim[0])
let rswitch = runit * vswitch / (rtrim[63] * iload)

echo "span_pos_pct = $&span_pos"
echo "span_neg_pct = $&span_neg"
echo "step_max_pct = $&step_max"
echo "step_mid_pct = $&step_mid"
echo "rl_ohm = $&rl_mid"
echo "runit_ohm = $&runit"
echo "rt_switch_ohm = $&rswitch"
echo "nonmonotonic_steps = $&nonmonotonic"
.endc
.end
