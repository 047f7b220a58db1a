* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 50u

* RF SOURCE, 100 OHM DIFFERENTIAL
.param vrf={sqrt(8*rsrc*1e-3*pwr(10, prf/10))}
Rrfp rfsp rfp {rsrc/2}
Rrfn rfsn rfn {rsrc/2}

* LO SOURCE, 100 OHM DIFFERENTIAL
* lopol = -1 reverses the LO, for runs that separate LO-odd numerical error from IM2
.param vlo={sqrt(8*rsrc*1e-3*pwr(10, plo/10))} lopol=1
Vlop los 0 dc 0 sin(0 {lopol*vlo/2} {flo} 0 0 {phlo})
Vlon lns 0 dc 0 sin(0 {-lopol*vlo/2} {flo} 0 0 {phlo})
Rlop los lop {rsrc/2}
Rlon lns lon {rsrc/2}

* RF TO LO COUPLING, SIZED FOR -60 DB
* ckx = 1 crosses the coupling (RFP to LON, RFN to LOP), which flips the sign of its IM2 term
Ckp rfp lop {ck*(1-ckx)}
Ckn rfn lon {ck*(1-ckx)}
Ckpx rfp lon {ck*ckx}
Cknx rfn lop {ck*ckx}

* TRIM WORD, OFFSET BINARY THROUGH 1 KOHM
.param word={code+32}
.param b5={floor(word/32)}
.param b4={floor(word/16)-2*floor(word/32)}
.param b3={floor(word/8)-2*floor(word/16)}
.param b2={floor(word/4)-2*floor(word/8)}
.param b1={floor(word/2)-2*floor(word/4)}
.param b0={word-2*floor(word/2)}
Vt5 t5s 0 {vdd*b5}
Vt4 t4s 0 {vdd*b4}
Vt3 t3s 0 {vdd*b3}
Vt2 t2s 0 {vdd*b2}
Vt1 t1s 0 {vdd*b1}
Vt0 t0s 0 {vdd*b0}
Rt5 t5s t5 1k
Rt4 t4s t4 1k
Rt3 t3s t3 1k
Rt2 t2s t2 1k
Rt1 t1s t1 1k
Rt0 t0s t0 1k

* MIXER AND 1 PF DIFFERENTIAL LOAD
Xdut rfp rfn lop lon ifp ifn iref t5 t4 t3 t2 t1 t0 vdd 0 keitrimmixer
Cl ifp ifn 1p
