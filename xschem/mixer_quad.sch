v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {I switches on lo_0 and lo_180, Q switches on lo_90 and lo_270} 0 -160 0 0 0.3 0.3 {}
T {W 120 um in 24 fingers, L 0.15 um
about 14 ohm on at tt and 21 ohm at ss_hot, small against C_lag's 104 ohm at 960 MHz,
which takes the rest of the n bank's current; 0.36 pF per LO phase when on, about 9 ps on the 25 ohm LO driver} 0 240 0 0 0.25 0.25 {}
T {drain to the mix side, because it has one diffusion fewer than the source
and the mix node capacitance steals RF current, while the TIA side is shorted by C_sh} 0 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1
L=0.15
W=120
nf=24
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
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=lo_0}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=M5
L=0.15
W=120
nf=24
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
C {devices/lab_pin.sym} 120 130 0 1 {name=l5 sig_type=std_logic lab=mix_n}
C {devices/lab_pin.sym} 80 160 0 0 {name=l6 sig_type=std_logic lab=lo_0}
C {devices/lab_pin.sym} 120 190 0 1 {name=l7 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 120 160 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2
L=0.15
W=120
nf=24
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
C {devices/lab_pin.sym} 340 -30 0 1 {name=l9 sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=lo_90}
C {devices/lab_pin.sym} 340 30 0 1 {name=l11 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 340 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 160 0 0 {name=M6
L=0.15
W=120
nf=24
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
C {devices/lab_pin.sym} 340 130 0 1 {name=l13 sig_type=std_logic lab=mix_n}
C {devices/lab_pin.sym} 300 160 0 0 {name=l14 sig_type=std_logic lab=lo_90}
C {devices/lab_pin.sym} 340 190 0 1 {name=l15 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 340 160 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 0 0 0 {name=M3
L=0.15
W=120
nf=24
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
C {devices/lab_pin.sym} 560 -30 0 1 {name=l17 sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} 520 0 0 0 {name=l18 sig_type=std_logic lab=lo_180}
C {devices/lab_pin.sym} 560 30 0 1 {name=l19 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 560 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 160 0 0 {name=M7
L=0.15
W=120
nf=24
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
C {devices/lab_pin.sym} 560 130 0 1 {name=l21 sig_type=std_logic lab=mix_n}
C {devices/lab_pin.sym} 520 160 0 0 {name=l22 sig_type=std_logic lab=lo_180}
C {devices/lab_pin.sym} 560 190 0 1 {name=l23 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 560 160 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=M4
L=0.15
W=120
nf=24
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
C {devices/lab_pin.sym} 780 -30 0 1 {name=l25 sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} 740 0 0 0 {name=l26 sig_type=std_logic lab=lo_270}
C {devices/lab_pin.sym} 780 30 0 1 {name=l27 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 780 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 160 0 0 {name=M8
L=0.15
W=120
nf=24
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
C {devices/lab_pin.sym} 780 130 0 1 {name=l29 sig_type=std_logic lab=mix_n}
C {devices/lab_pin.sym} 740 160 0 0 {name=l30 sig_type=std_logic lab=lo_270}
C {devices/lab_pin.sym} 780 190 0 1 {name=l31 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 780 160 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -100 -100 0 0 {name=p1 lab=mix_p}
C {devices/iopin.sym} -100 -80 0 0 {name=p2 lab=mix_n}
C {devices/iopin.sym} -100 -60 0 0 {name=p3 lab=lo_0}
C {devices/iopin.sym} -100 -40 0 0 {name=p4 lab=lo_90}
C {devices/iopin.sym} -100 -20 0 0 {name=p5 lab=lo_180}
C {devices/iopin.sym} -100 0 0 0 {name=p6 lab=lo_270}
C {devices/iopin.sym} -100 20 0 0 {name=p7 lab=i_p}
C {devices/iopin.sym} -100 40 0 0 {name=p8 lab=i_n}
C {devices/iopin.sym} -100 60 0 0 {name=p9 lab=q_p}
C {devices/iopin.sym} -100 80 0 0 {name=p10 lab=q_n}
C {devices/iopin.sym} -100 100 0 0 {name=p11 lab=vss}
