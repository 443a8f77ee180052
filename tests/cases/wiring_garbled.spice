* a capacitor whose value is cut off
.subckt core out_n out_p vss
Cw0 out_n vss 4.0e-14
Cw1 out_p vss 3.x5f
.ends core
