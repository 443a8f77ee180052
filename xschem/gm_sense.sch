v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -900 0 0 {name=p1 lab=sense_en}
C {devices/iopin.sym} -600 -880 0 0 {name=p2 lab=ib}
C {devices/iopin.sym} -600 -860 0 0 {name=p3 lab=weak}
C {devices/iopin.sym} -600 -840 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -820 0 0 {name=p5 lab=vss}
T {enables} -40 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -960 0 0 {name=Men1p
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -990 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -960 0 0 {name=l2 sig_type=std_logic lab=sense_en}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l3 sig_type=std_logic lab=en_pre}
C {devices/lab_pin.sym} 20 -960 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -840 0 0 {name=Men1n
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l5 sig_type=std_logic lab=en_pre}
C {devices/lab_pin.sym} -20 -840 0 0 {name=l6 sig_type=std_logic lab=sense_en}
C {devices/lab_pin.sym} 20 -810 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -840 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -960 0 0 {name=Men2p
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -990 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -960 0 0 {name=l10 sig_type=std_logic lab=en_pre}
C {devices/lab_pin.sym} 220 -930 0 1 {name=l11 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 -960 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -840 0 0 {name=Men2n
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -870 0 1 {name=l13 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 180 -840 0 0 {name=l14 sig_type=std_logic lab=en_pre}
C {devices/lab_pin.sym} 220 -810 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -840 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -960 0 0 {name=Men3p
L=0.15
W=48
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -990 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -960 0 0 {name=l18 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l19 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 420 -960 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -840 0 0 {name=Men3n
L=0.15
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l21 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 380 -840 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 -810 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -840 0 1 {name=l24 sig_type=std_logic lab=vss}
T {en_b drives the ten replica headers, about 4 pF of gate
(hand estimate), so the last inverter is the widest} 560 -940 0 0 0.25 0.25 {}
T {replica: two trip-point units and two arrays of four, stepped up and down} 960 -1060 0 0 0.3 0.3 {}
T {xh and xl sit interleaved in common centroid (h l l h h l l h). Four units a side
keep the arrays' mismatch at 1.3% of the reading at one sigma (make gm_sense_budget, schematic).
Each group is one instance at its unit count, which the kit's mismatch divides by sqrt(mult),
so the simulation carries the spread of separate units with a quarter of the devices} 960 -1020 0 0 0.25 0.25 {}
C {gm_sense_unit.sym} 1000 -900 0 0 {name=xt units=2}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l25 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 1020 -900 0 1 {name=l26 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 980 -880 0 0 {name=l27 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 980 -920 0 0 {name=l28 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1000 -930 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 -870 0 1 {name=l30 sig_type=std_logic lab=vss}
C {gm_sense_unit.sym} 1000 -750 0 0 {name=xh units=4}
C {devices/lab_pin.sym} 980 -750 0 0 {name=l37 sig_type=std_logic lab=gate_high}
C {devices/lab_pin.sym} 1020 -750 0 1 {name=l38 sig_type=std_logic lab=out_high}
C {devices/lab_pin.sym} 980 -730 0 0 {name=l39 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 980 -770 0 0 {name=l40 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1000 -780 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 -720 0 1 {name=l42 sig_type=std_logic lab=vss}
C {gm_sense_unit.sym} 1000 -600 0 0 {name=xl units=4}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l61 sig_type=std_logic lab=gate_low}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l62 sig_type=std_logic lab=out_low}
C {devices/lab_pin.sym} 980 -580 0 0 {name=l63 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 980 -620 0 0 {name=l64 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1000 -630 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 -570 0 1 {name=l66 sig_type=std_logic lab=vss}
T {xt (two units) sets trip, the units' own trip point;
their mismatch moves both arrays alike and cancels in out_high - out_low} 1500 -920 0 0 0.25 0.25 {}
T {gate steps, 0.1 vdd in all} 2060 -1060 0 0 0.3 0.3 {}
T {one unit strip of ten on each side (W 1, L 30, about 9.9 kohm): gate_high sits
0.1 (vdd - trip) above trip and gate_low 0.1 trip below it, a resistor ratio that
no corner moves. About 9.5 uA a side, and a 9 kohm source for the gates (hand estimate)} 2060 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -900 0 0 {name=Mdivp
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -930 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 -900 0 0 {name=l86 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2120 -870 0 1 {name=l87 sig_type=std_logic lab=divider_top}
C {devices/lab_pin.sym} 2120 -900 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2300 -900 0 0 {name=Rh1
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 -930 0 1 {name=l89 sig_type=std_logic lab=divider_top}
C {devices/lab_pin.sym} 2300 -870 0 1 {name=l90 sig_type=std_logic lab=divider_high_1}
C {devices/lab_pin.sym} 2280 -900 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 -800 0 0 {name=Rh2
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 -830 0 1 {name=l92 sig_type=std_logic lab=divider_high_1}
C {devices/lab_pin.sym} 2300 -770 0 1 {name=l93 sig_type=std_logic lab=divider_high_2}
C {devices/lab_pin.sym} 2280 -800 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 -700 0 0 {name=Rh3
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 -730 0 1 {name=l95 sig_type=std_logic lab=divider_high_2}
C {devices/lab_pin.sym} 2300 -670 0 1 {name=l96 sig_type=std_logic lab=divider_high_3}
C {devices/lab_pin.sym} 2280 -700 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 -600 0 0 {name=Rh4
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 -630 0 1 {name=l98 sig_type=std_logic lab=divider_high_3}
C {devices/lab_pin.sym} 2300 -570 0 1 {name=l99 sig_type=std_logic lab=divider_high_4}
C {devices/lab_pin.sym} 2280 -600 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 -500 0 0 {name=Rh5
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 -530 0 1 {name=l101 sig_type=std_logic lab=divider_high_4}
C {devices/lab_pin.sym} 2300 -470 0 1 {name=l102 sig_type=std_logic lab=divider_high_5}
C {devices/lab_pin.sym} 2280 -500 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 -400 0 0 {name=Rh6
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 -430 0 1 {name=l104 sig_type=std_logic lab=divider_high_5}
C {devices/lab_pin.sym} 2300 -370 0 1 {name=l105 sig_type=std_logic lab=divider_high_6}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 -300 0 0 {name=Rh7
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 -330 0 1 {name=l107 sig_type=std_logic lab=divider_high_6}
C {devices/lab_pin.sym} 2300 -270 0 1 {name=l108 sig_type=std_logic lab=divider_high_7}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 -200 0 0 {name=Rh8
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 -230 0 1 {name=l110 sig_type=std_logic lab=divider_high_7}
C {devices/lab_pin.sym} 2300 -170 0 1 {name=l111 sig_type=std_logic lab=divider_high_8}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 -100 0 0 {name=Rh9
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 -130 0 1 {name=l113 sig_type=std_logic lab=divider_high_8}
C {devices/lab_pin.sym} 2300 -70 0 1 {name=l114 sig_type=std_logic lab=gate_high}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 0 0 0 {name=Rh10
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l116 sig_type=std_logic lab=gate_high}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l117 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 -900 0 0 {name=Rl1
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 -930 0 1 {name=l119 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 2500 -870 0 1 {name=l120 sig_type=std_logic lab=gate_low}
C {devices/lab_pin.sym} 2480 -900 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 -800 0 0 {name=Rl2
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 -830 0 1 {name=l122 sig_type=std_logic lab=gate_low}
C {devices/lab_pin.sym} 2500 -770 0 1 {name=l123 sig_type=std_logic lab=divider_low_1}
C {devices/lab_pin.sym} 2480 -800 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 -700 0 0 {name=Rl3
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 -730 0 1 {name=l125 sig_type=std_logic lab=divider_low_1}
C {devices/lab_pin.sym} 2500 -670 0 1 {name=l126 sig_type=std_logic lab=divider_low_2}
C {devices/lab_pin.sym} 2480 -700 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 -600 0 0 {name=Rl4
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 -630 0 1 {name=l128 sig_type=std_logic lab=divider_low_2}
C {devices/lab_pin.sym} 2500 -570 0 1 {name=l129 sig_type=std_logic lab=divider_low_3}
C {devices/lab_pin.sym} 2480 -600 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 -500 0 0 {name=Rl5
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 -530 0 1 {name=l131 sig_type=std_logic lab=divider_low_3}
C {devices/lab_pin.sym} 2500 -470 0 1 {name=l132 sig_type=std_logic lab=divider_low_4}
C {devices/lab_pin.sym} 2480 -500 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 -400 0 0 {name=Rl6
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 -430 0 1 {name=l134 sig_type=std_logic lab=divider_low_4}
C {devices/lab_pin.sym} 2500 -370 0 1 {name=l135 sig_type=std_logic lab=divider_low_5}
C {devices/lab_pin.sym} 2480 -400 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 -300 0 0 {name=Rl7
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 -330 0 1 {name=l137 sig_type=std_logic lab=divider_low_5}
C {devices/lab_pin.sym} 2500 -270 0 1 {name=l138 sig_type=std_logic lab=divider_low_6}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 -200 0 0 {name=Rl8
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 -230 0 1 {name=l140 sig_type=std_logic lab=divider_low_6}
C {devices/lab_pin.sym} 2500 -170 0 1 {name=l141 sig_type=std_logic lab=divider_low_7}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 -100 0 0 {name=Rl9
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 -130 0 1 {name=l143 sig_type=std_logic lab=divider_low_7}
C {devices/lab_pin.sym} 2500 -70 0 1 {name=l144 sig_type=std_logic lab=divider_low_8}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 0 0 0 {name=Rl10
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 -30 0 1 {name=l146 sig_type=std_logic lab=divider_low_8}
C {devices/lab_pin.sym} 2500 30 0 1 {name=l147 sig_type=std_logic lab=divider_bottom}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=Mdivn
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l149 sig_type=std_logic lab=divider_bottom}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l150 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l152 sig_type=std_logic lab=vss}
T {10/0.15 switches, about 150 ohm, 0.2% of a leg (hand estimate)} 2560 60 0 0 0.25 0.25 {}
T {bias from ib (20 uA of bias_mirror's ib_s)} -40 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Mbias
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l154 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l155 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=Mbias_switch
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l157 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l158 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l159 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=Mbias_off
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l162 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l163 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=Mnbias_feed
L=2
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l166 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l167 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=Mnbias
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l169 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l170 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=Mnbias_off
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l173 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l174 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l176 sig_type=std_logic lab=vss}
T {The switch is an nfet between the diode and the pin, because the diode sits
at 0.4 to 0.75 V, where a pfet switch would starve it. With sense_en low
the pin floats to vss and ib_s conducts nothing. 10/2 and 20/2 at 20 and 40 uA} -40 20 0 0 0.25 0.25 {}
T {PTAT core: Ip = dVbe / Rp with dVbe = (kT/q) ln 24} 960 -360 0 0 0.3 0.3 {}
T {Mp1 is three units of Mp2, so Q1 (4 pnp) carries three times the current of Q2 (32 pnp):
dVbe = (kT/q) ln(8 x 3), 82 mV at 27 C, which keeps the OTA's offset to 0.5% of the
reading at one sigma (make gm_sense_budget, schematic)} 960 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -100 0 0 {name=Mp1
L=3
W=168
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l178 sig_type=std_logic lab=ptat_gate}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l179 sig_type=std_logic lab=emitter_a}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=Mp2
L=3
W=56
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l182 sig_type=std_logic lab=ptat_gate}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l183 sig_type=std_logic lab=emitter_b}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {lvt units of 56/3, 49 uA each at tt: their gate sits at 0.80 V at ss_cold and 1.10 V at ff_cold
(gm_sense bench, schematic), inside the OTA's output range, where pfet_01v8 sources sat near 0.4 V
at ss_cold. L 3 rather than 2 takes their mismatch from 3.8 to 2.8% of the reading at 3 sigma} 960 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=Mptat_off
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l186 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l187 sig_type=std_logic lab=ptat_gate}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pnp_05v5.sym} 1000 150 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=4
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l189 sig_type=std_logic lab=emitter_a}
C {devices/lab_pin.sym} 980 150 0 0 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l191 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1000 300 0 0 {name=Q2
model=pnp_05v5_W3p40L3p40
m=32
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l201 sig_type=std_logic lab=emitter_q2}
C {devices/lab_pin.sym} 980 300 0 0 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l203 sig_type=std_logic lab=vss}
T {3.4 um pnp, one instance a group at m = mult. Q1 sits as the 2x2 centre of a 6x6 array with Q2 around it;
37.5 uA a device in Q1 keeps it at a tenth of the model's knee current} 960 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2100 150 0 0 {name=Rp
W=8
L=35.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 120 0 1 {name=l297 sig_type=std_logic lab=emitter_b}
C {devices/lab_pin.sym} 2100 180 0 1 {name=l298 sig_type=std_logic lab=emitter_q2}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l299 sig_type=std_logic lab=vss}
T {Rp 8/35.2, about 1.47 kohm, sets the threshold at 9.06 uS/K a unit: 57 uA at tt
(gm_sense bench, schematic). 9.06 sits 7.6% under tt's reading and outside the sensor's
6.2% of error at 3 sigma, while the points just under it meet the nf row untrimmed
with the 29.5 ohm feed (design notes, PVT trim). Its 282 um2 keep its mismatch near
0.14% (hand estimate)} 2160 200 0 0 0.25 0.25 {}
T {OTA: holds emitter_b at emitter_a} 2960 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -100 0 0 {name=Mota_b
L=6
W=60
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -130 0 1 {name=l300 sig_type=std_logic lab=ota_mirror}
C {devices/lab_pin.sym} 2980 -100 0 0 {name=l301 sig_type=std_logic lab=emitter_b}
C {devices/lab_pin.sym} 3020 -70 0 1 {name=l302 sig_type=std_logic lab=ota_tail}
C {devices/lab_pin.sym} 3020 -100 0 1 {name=l303 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 -100 0 0 {name=Mota_a
L=6
W=60
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -130 0 1 {name=l304 sig_type=std_logic lab=ptat_gate}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l305 sig_type=std_logic lab=emitter_a}
C {devices/lab_pin.sym} 3220 -70 0 1 {name=l306 sig_type=std_logic lab=ota_tail}
C {devices/lab_pin.sym} 3220 -100 0 1 {name=l307 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -300 0 0 {name=Mota_load_b
L=4
W=60
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -330 0 1 {name=l308 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l309 sig_type=std_logic lab=ota_mirror}
C {devices/lab_pin.sym} 3020 -270 0 1 {name=l310 sig_type=std_logic lab=ota_mirror}
C {devices/lab_pin.sym} 3020 -300 0 1 {name=l311 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -300 0 0 {name=Mota_load_a
L=4
W=60
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -330 0 1 {name=l312 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l313 sig_type=std_logic lab=ota_mirror}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l314 sig_type=std_logic lab=ptat_gate}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l315 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 100 0 0 {name=Mota_tail
L=2
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 70 0 1 {name=l316 sig_type=std_logic lab=ota_tail}
C {devices/lab_pin.sym} 3080 100 0 0 {name=l317 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3120 130 0 1 {name=l318 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 100 0 1 {name=l319 sig_type=std_logic lab=vss}
T {lvt input pair 60/6, 360 um2 each (0.29 mV pair offset at one sigma, hand estimate),
whose input range reaches the emitters at 85 C. lvt loads keep the mirror node within
60 mV of ptat_gate, and the emitters within 0.4 mV of each other at tt (gm_sense bench, schematic).
160 uA tail, so that the loop settles well inside the window with the Mp gates on its output} 2960 180 0 0 0.25 0.25 {}
T {start-up} 3660 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -200 0 0 {name=Mstart_pull
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 -230 0 1 {name=l320 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3680 -200 0 0 {name=l321 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 3720 -170 0 1 {name=l322 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 3720 -200 0 1 {name=l323 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 -50 0 0 {name=Mstart_sense
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 -80 0 1 {name=l324 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 3680 -50 0 0 {name=l325 sig_type=std_logic lab=emitter_a}
C {devices/lab_pin.sym} 3720 -20 0 1 {name=l326 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 -50 0 1 {name=l327 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -50 0 0 {name=Mstart_off
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 -80 0 1 {name=l328 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 3880 -50 0 0 {name=l329 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 3920 -20 0 1 {name=l330 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 -50 0 1 {name=l331 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -50 0 0 {name=Mstart
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4120 -80 0 1 {name=l332 sig_type=std_logic lab=ptat_gate}
C {devices/lab_pin.sym} 4080 -50 0 0 {name=l333 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 4120 -20 0 1 {name=l334 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4120 -50 0 1 {name=l335 sig_type=std_logic lab=vss}
T {Mstart pulls ptat_gate down until emitter_a passes about 0.4 V;
the 0.42/8 pull-up then draws well under 1 uA through Mstart_sense} 3660 30 0 0 0.25 0.25 {}
T {PTAT injections: Isrc into out_high, Isnk out of out_low, 15.4 Ip each} 960 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1000 0 0 {name=Mp3
L=3
W=112
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l336 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l337 sig_type=std_logic lab=ptat_gate}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l338 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l339 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=Mnref
L=2
W=26
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l340 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l341 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l342 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l343 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=Mnout
L=2
W=200
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l344 sig_type=std_logic lab=out_low}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l345 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l346 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l347 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=Mnmid
L=2
W=52
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l348 sig_type=std_logic lab=source_gate}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l349 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l350 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l351 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=Mpref
L=1
W=148
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l352 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l353 sig_type=std_logic lab=source_gate}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l354 sig_type=std_logic lab=source_gate}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l355 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=Mpout
L=1
W=570
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l356 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l357 sig_type=std_logic lab=source_gate}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l358 sig_type=std_logic lab=out_high}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l359 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=Msink_off
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l360 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l361 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l362 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l363 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=Msource_off
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l364 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l365 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l366 sig_type=std_logic lab=source_gate}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l367 sig_type=std_logic lab=vdd}
T {The large copies hang on nfet mirrors, which match in a third of a pfet's area,
so that the OTA sees only the Mp gates. Mp3 copies Mp2 twice; Mnout is 7.7 Mnref
and Mpout 3.85 Mpref behind a 2x Mnmid, about 880 uA each at tt (gm_sense bench,
schematic), the arrays' gm x 0.1 vdd at the threshold. Mnref 52 um2 and Mpref
148 um2 keep each copy within 0.4% at one sigma (hand estimate)} 960 1280 0 0 0.25 0.25 {}
T {comparator: weak high while out_high is above out_low} 2260 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=Mcmp_tail
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l368 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l369 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l370 sig_type=std_logic lab=compare_tail}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l371 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1050 0 0 {name=Mcmp_high
L=1
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1020 0 1 {name=l372 sig_type=std_logic lab=compare_tail}
C {devices/lab_pin.sym} 2280 1050 0 0 {name=l373 sig_type=std_logic lab=out_high}
C {devices/lab_pin.sym} 2320 1080 0 1 {name=l374 sig_type=std_logic lab=compare_mirror}
C {devices/lab_pin.sym} 2320 1050 0 1 {name=l375 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1050 0 0 {name=Mcmp_low
L=1
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 1020 0 1 {name=l376 sig_type=std_logic lab=compare_tail}
C {devices/lab_pin.sym} 2480 1050 0 0 {name=l377 sig_type=std_logic lab=out_low}
C {devices/lab_pin.sym} 2520 1080 0 1 {name=l378 sig_type=std_logic lab=compare_one}
C {devices/lab_pin.sym} 2520 1050 0 1 {name=l379 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1200 0 0 {name=Mcmp_mirror
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1170 0 1 {name=l380 sig_type=std_logic lab=compare_mirror}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l381 sig_type=std_logic lab=compare_mirror}
C {devices/lab_pin.sym} 2320 1230 0 1 {name=l382 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 1200 0 1 {name=l383 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1200 0 0 {name=Mcmp_mirror_out
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 1170 0 1 {name=l384 sig_type=std_logic lab=compare_one}
C {devices/lab_pin.sym} 2480 1200 0 0 {name=l385 sig_type=std_logic lab=compare_mirror}
C {devices/lab_pin.sym} 2520 1230 0 1 {name=l386 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 1200 0 1 {name=l387 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1200 0 0 {name=Mcmp_one_off
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 1170 0 1 {name=l388 sig_type=std_logic lab=compare_one}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l389 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2720 1230 0 1 {name=l390 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 1200 0 1 {name=l391 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 900 0 0 {name=Mcmp_load
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 870 0 1 {name=l392 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 900 0 0 {name=l393 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2920 930 0 1 {name=l394 sig_type=std_logic lab=compare_two}
C {devices/lab_pin.sym} 2920 900 0 1 {name=l395 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1200 0 0 {name=Mcmp_gain
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 1170 0 1 {name=l396 sig_type=std_logic lab=compare_two}
C {devices/lab_pin.sym} 2880 1200 0 0 {name=l397 sig_type=std_logic lab=compare_one}
C {devices/lab_pin.sym} 2920 1230 0 1 {name=l398 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 1200 0 1 {name=l399 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 900 0 0 {name=Mcmp_two_off
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 870 0 1 {name=l400 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 900 0 0 {name=l401 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3120 930 0 1 {name=l402 sig_type=std_logic lab=compare_two}
C {devices/lab_pin.sym} 3120 900 0 1 {name=l403 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3300 940 0 0 {name=Mweak_p
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 910 0 1 {name=l404 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 940 0 0 {name=l405 sig_type=std_logic lab=compare_two}
C {devices/lab_pin.sym} 3320 970 0 1 {name=l406 sig_type=std_logic lab=weak}
C {devices/lab_pin.sym} 3320 940 0 1 {name=l407 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1060 0 0 {name=Mweak_n
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 1030 0 1 {name=l408 sig_type=std_logic lab=weak}
C {devices/lab_pin.sym} 3280 1060 0 0 {name=l409 sig_type=std_logic lab=compare_two}
C {devices/lab_pin.sym} 3320 1090 0 1 {name=l410 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 1060 0 1 {name=l411 sig_type=std_logic lab=vss}
T {pfet lvt pair 20/1 (3.4 mV offset at one sigma, hand estimate), which takes the
outputs' common mode near trip at 1.7 V. A 1% difference between the injections and
the arrays' current moves out_high - out_low by about 16 mV (gm_sense bench, tt,
schematic), so the offset is 0.2%. Mcmp_gain is twice Mcmp_mirror_out to draw
Mcmp_load's 20 uA at balance. With sense_en low compare_two is pulled to vdd and weak holds low} 2260 1280 0 0 0.25 0.25 {}
