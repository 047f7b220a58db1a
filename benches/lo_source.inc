* LO SOURCE, 100 OHM DIFFERENTIAL
* lopol = -1 reverses the LO, for runs that separate LO-odd numerical error from IM2
.param vlo={sqrt(8*rsrc*1e-3*pwr(10, plo/10))} lopol=1
Vlop los 0 dc 0 sin(0 {lopol*vlo/2} {flo} 0 0 {phlo})
Vlon lns 0 dc 0 sin(0 {-lopol*vlo/2} {flo} 0 0 {phlo})
Rlop los lop {rsrc/2}
Rlon lns lon {rsrc/2}
