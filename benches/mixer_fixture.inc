* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 50u

* RF SOURCE, 100 OHM DIFFERENTIAL
.param vrf={sqrt(8*rsrc*1e-3*pwr(10, prf/10))}
Rrfp rfsp rfp {rsrc/2}
Rrfn rfsn rfn {rsrc/2}

.include lo_source.inc

* RF TO LO COUPLING, SIZED FOR -60 DB
* ckx = 1 crosses the coupling (RFP to LON, RFN to LOP), which flips the sign of its IM2 term
Ckp rfp lop {ck*(1-ckx)}
Ckn rfn lon {ck*(1-ckx)}
Ckpx rfp lon {ck*ckx}
Cknx rfn lop {ck*ckx}

* MIXER AND 1 PF DIFFERENTIAL LOAD
Xdut rfp rfn lop lon ifp ifn iref t5 t4 t3 t2 t1 t0 vdd 0 keitrimmixer
Cl ifp ifn 1p
