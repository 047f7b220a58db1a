keitrimmixer core DC bench: ktm_core with its bias over all 64 trim codes, LO gates at LB
* ktm_bias is not a cell of this configuration, so its block file is included here.
.include $ROOT/blocks/ktm_bias.spice
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref gb lb vbp vdd 0 ktm_bias
Xdut rfp rfn lop lon ifp ifn gb lb vbp t5 t4 t3 t2 t1 t0 vdd 0 ktm_core

* RF AND LO PORTS AT THEIR SOURCE RESISTANCE
Rrfp rfp 0 50
Rrfn rfn 0 50
Rlop lop 0 50
Rlon lon 0 50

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

.save v(vdd) v(ifp) v(ifn)
.control
let supply = @vdd[dc]
let dropp = vector(64)
let dropn = vector(64)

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
    echo "core_dc error: operating point failed at word $&word"
    quit 1
  end

  let droppoint = v(vdd) - v(ifp)
  let dropnpoint = v(vdd) - v(ifn)
  set point = $curplot
  setplot const
  let dropp[word] = {$point}.droppoint
  let dropn[word] = {$point}.dropnpoint
  destroy $point
  let word = word + 1
end

* RESULT CHECKS
if vecmin(dropp) < 0.1 or vecmin(dropn) < 0.1 or vecmax(dropp) > 1 or vecmax(dropn) > 1
  echo "core_dc error: load drop out of range, the core is not biased"
  quit 1
end

* IMBALANCE AND STEPS
* Both sides carry the same current with the LO gates held equal, so the drop ratio is the load ratio.
let meandrop = (dropp + dropn) / 2
let imbalance = 100 * (dropp - dropn) / meandrop
let steps = vector(63)
let index = 0
while index < 63
  let steps[index] = imbalance[index + 1] - imbalance[index]
  let index = index + 1
end

* FIGURES
let step_max = vecmax(abs(steps))
let span_pos = vecmax(imbalance)
let span_neg = -vecmin(imbalance)
let vcm = supply - meandrop[32]
echo "step_max_pct = $&step_max"
echo "span_pos_pct = $&span_pos"
echo "span_neg_pct = $&span_neg"
echo "vcm_v = $&vcm"
.endc
.end
