.subckt core in out vdd vss
xu1 in out vdd vss unit
xu2 in out vdd vss unit
.ends
.subckt unit in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=4 ad='0.725' as='1.0875' mult=1 m=1
.ends
