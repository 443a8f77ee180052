.subckt core in out en_a en_b vdd vss
xu1 in out en_a vdd vss unit_sw
xu2 in out en_a vdd vss unit_sw
xu3 in out en_b vdd vss unit_sw
.ends
.subckt unit_sw in out en vdd vss
XM1 out in source vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=4 mult=1 m=1
XM3 source en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=120 nf=4 mult=1 m=1
.ends
