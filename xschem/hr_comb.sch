v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {I = sqrt2 v0 + v45 - v135, Q = sqrt2 v90 + v45 + v135, as conductances into each output} 0 -260 0 0 0.3 0.3 {}
T {unit W 2 um L 60 um, 9.94 kohm at tt
a weight of 1 is 12 units (828 ohm, R_F/2), sqrt2 is 17 units (0.2% high)
120 um2 a unit keeps a branch's mismatch near 0.06%, and R_F/2 keeps the
resistors' noise near 0.46 of R_F's own share of F_bb} 0 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=R1
W=2
L=60
model=res_high_po
spiceprefix=X
mult=17}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=v0_p}
C {devices/lab_pin.sym} 100 30 0 1 {name=l2 sig_type=std_logic lab=bb_ip}
C {devices/lab_pin.sym} 80 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 140 0 0 {name=R2
W=2
L=60
model=res_high_po
spiceprefix=X
mult=12}
C {devices/lab_pin.sym} 100 110 0 1 {name=l4 sig_type=std_logic lab=v45_p}
C {devices/lab_pin.sym} 100 170 0 1 {name=l5 sig_type=std_logic lab=bb_ip}
C {devices/lab_pin.sym} 80 140 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 280 0 0 {name=R3
W=2
L=60
model=res_high_po
spiceprefix=X
mult=12}
C {devices/lab_pin.sym} 100 250 0 1 {name=l7 sig_type=std_logic lab=v135_n}
C {devices/lab_pin.sym} 100 310 0 1 {name=l8 sig_type=std_logic lab=bb_ip}
C {devices/lab_pin.sym} 80 280 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R4
W=2
L=60
model=res_high_po
spiceprefix=X
mult=17}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l10 sig_type=std_logic lab=v0_n}
C {devices/lab_pin.sym} 300 30 0 1 {name=l11 sig_type=std_logic lab=bb_in}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 140 0 0 {name=R5
W=2
L=60
model=res_high_po
spiceprefix=X
mult=12}
C {devices/lab_pin.sym} 300 110 0 1 {name=l13 sig_type=std_logic lab=v45_n}
C {devices/lab_pin.sym} 300 170 0 1 {name=l14 sig_type=std_logic lab=bb_in}
C {devices/lab_pin.sym} 280 140 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 280 0 0 {name=R6
W=2
L=60
model=res_high_po
spiceprefix=X
mult=12}
C {devices/lab_pin.sym} 300 250 0 1 {name=l16 sig_type=std_logic lab=v135_p}
C {devices/lab_pin.sym} 300 310 0 1 {name=l17 sig_type=std_logic lab=bb_in}
C {devices/lab_pin.sym} 280 280 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R7
W=2
L=60
model=res_high_po
spiceprefix=X
mult=17}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l19 sig_type=std_logic lab=v90_p}
C {devices/lab_pin.sym} 500 30 0 1 {name=l20 sig_type=std_logic lab=bb_qp}
C {devices/lab_pin.sym} 480 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 140 0 0 {name=R8
W=2
L=60
model=res_high_po
spiceprefix=X
mult=12}
C {devices/lab_pin.sym} 500 110 0 1 {name=l22 sig_type=std_logic lab=v45_p}
C {devices/lab_pin.sym} 500 170 0 1 {name=l23 sig_type=std_logic lab=bb_qp}
C {devices/lab_pin.sym} 480 140 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 280 0 0 {name=R9
W=2
L=60
model=res_high_po
spiceprefix=X
mult=12}
C {devices/lab_pin.sym} 500 250 0 1 {name=l25 sig_type=std_logic lab=v135_p}
C {devices/lab_pin.sym} 500 310 0 1 {name=l26 sig_type=std_logic lab=bb_qp}
C {devices/lab_pin.sym} 480 280 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R10
W=2
L=60
model=res_high_po
spiceprefix=X
mult=17}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l28 sig_type=std_logic lab=v90_n}
C {devices/lab_pin.sym} 700 30 0 1 {name=l29 sig_type=std_logic lab=bb_qn}
C {devices/lab_pin.sym} 680 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 140 0 0 {name=R11
W=2
L=60
model=res_high_po
spiceprefix=X
mult=12}
C {devices/lab_pin.sym} 700 110 0 1 {name=l31 sig_type=std_logic lab=v45_n}
C {devices/lab_pin.sym} 700 170 0 1 {name=l32 sig_type=std_logic lab=bb_qn}
C {devices/lab_pin.sym} 680 140 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 280 0 0 {name=R12
W=2
L=60
model=res_high_po
spiceprefix=X
mult=12}
C {devices/lab_pin.sym} 700 250 0 1 {name=l34 sig_type=std_logic lab=v135_n}
C {devices/lab_pin.sym} 700 310 0 1 {name=l35 sig_type=std_logic lab=bb_qn}
C {devices/lab_pin.sym} 680 280 0 0 {name=l36 sig_type=std_logic lab=vss}
T {each output sees 41 units in parallel,
242 ohm into its 2 pF load (329 MHz)} 100 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R13
W=2
L=60
model=res_high_po
spiceprefix=X
mult=7}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l37 sig_type=std_logic lab=v0_p}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l38 sig_type=std_logic lab=dummy_0}
C {devices/lab_pin.sym} 980 0 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1160 0 0 0 {name=R14
W=2
L=60
model=res_high_po
spiceprefix=X
mult=7}
C {devices/lab_pin.sym} 1160 -30 0 1 {name=l40 sig_type=std_logic lab=dummy_0}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l41 sig_type=std_logic lab=v0_n}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 0 0 0 {name=R15
W=2
L=60
model=res_high_po
spiceprefix=X
mult=7}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l43 sig_type=std_logic lab=v90_p}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l44 sig_type=std_logic lab=dummy_90}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1480 0 0 0 {name=R16
W=2
L=60
model=res_high_po
spiceprefix=X
mult=7}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l46 sig_type=std_logic lab=dummy_90}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l47 sig_type=std_logic lab=v90_n}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l48 sig_type=std_logic lab=vss}
T {dummy branches, 7 units a half (2.84 kohm, 3.43 R_unit) across the outputs of paths 0 and 90
Paths 45 and 135 drive two unit branches a side and paths 0 and 90 one sqrt2 branch.
The dummy gives every TIA output the same load (16.95 and 16.98 units with the
other outputs held), so the TIAs' output resistance moves no weight.} 960 80 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=v0_p}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=v0_n}
C {devices/iopin.sym} -200 -60 0 0 {name=p3 lab=v45_p}
C {devices/iopin.sym} -200 -40 0 0 {name=p4 lab=v45_n}
C {devices/iopin.sym} -200 -20 0 0 {name=p5 lab=v90_p}
C {devices/iopin.sym} -200 0 0 0 {name=p6 lab=v90_n}
C {devices/iopin.sym} -200 20 0 0 {name=p7 lab=v135_p}
C {devices/iopin.sym} -200 40 0 0 {name=p8 lab=v135_n}
C {devices/iopin.sym} -200 60 0 0 {name=p9 lab=bb_ip}
C {devices/iopin.sym} -200 80 0 0 {name=p10 lab=bb_in}
C {devices/iopin.sym} -200 100 0 0 {name=p11 lab=bb_qp}
C {devices/iopin.sym} -200 120 0 0 {name=p12 lab=bb_qn}
C {devices/iopin.sym} -200 140 0 0 {name=p13 lab=vss}
