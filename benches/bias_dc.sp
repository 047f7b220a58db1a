ktm_bias DC bench: ktm_bias alone from a 50 uA IREF, V_CS at the replica's source and the two gate biases
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref gb lb vbp vdd 0 ktm_bias

* The pair gates (through R_g), the switch gates (through R_lb) and the bleed gates draw no DC
* current, so no port is loaded.

.save v(vdd) v(iref) v(gb) v(lb) v(vbp) v(xbias.csr) i(vdd)
.control
set previous = $curplot
op
strcmp unchanged $curplot $previous
if $unchanged = 0
  echo "bias_dc error: operating point failed"
  quit 1
end

let supply = v(vdd)
let vcs = v(xbias.csr)
let gbv = v(gb)
let lbv = v(lb)
let vbpv = v(vbp)
let idd = -1e6 * i(vdd)

* RESULT CHECKS
if vcs <= 0 or vcs >= lbv or lbv >= supply or gbv <= 0 or gbv >= supply or vbpv <= 0 or vbpv >= supply
  echo "bias_dc error: a bias node is outside its rails, the block is not biased"
  quit 1
end

* FIGURES
echo "vcs_v = $&vcs"
echo "gb_v = $&gbv"
echo "lb_v = $&lbv"
echo "vbp_v = $&vbpv"
echo "idd_ua = $&idd"
.endc
.end
