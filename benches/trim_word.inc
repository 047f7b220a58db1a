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
