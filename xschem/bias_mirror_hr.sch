v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {four equal TIA tail references, 2:1 from the bench's 20 uA (40 uA each)} 0 -160 0 0 0.3 0.3 {}
T {W 8 um L 4 um, 2 fingers, each output two units for its TIA's 40 uA
the ib pins sit at 0.33 V (ss_cold) to 0.56 V (ff_cold), above the outputs'
0.2 to 0.3 V Vdsat, so the copies need no cascode} 60 70 0 0 0.25 0.25 {}
T {three equal strips of 8.6 kohm, two above vcm
VDD/3 at about 70 uA at tt} 1120 -140 0 0 0.25 0.25 {}
T {3.6 pF, two 30 um units, holds vcm against LO kick
through the CM amplifier gates} 1300 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1
L=4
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
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
L=4
W=8
nf=2
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=ib_0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M3
L=4
W=8
nf=2
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l9 sig_type=std_logic lab=ib_45}
C {devices/lab_pin.sym} 400 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 440 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 0 0 0 {name=M4
L=4
W=8
nf=2
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l13 sig_type=std_logic lab=ib_90}
C {devices/lab_pin.sym} 520 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 560 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=M5
L=4
W=8
nf=2
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l17 sig_type=std_logic lab=ib_135}
C {devices/lab_pin.sym} 640 0 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 680 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M6
L=4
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l32 sig_type=std_logic lab=ib_s}
C {devices/lab_pin.sym} 780 0 0 0 {name=l33 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 820 30 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l35 sig_type=std_logic lab=vss}
T {ib_s for gm_sense, 1:1 (20 uA). It conducts only while the sensor
closes its bias switch, so it costs nothing outside the sense window} 760 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1040 -100 0 0 {name=R1
W=1
L=25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 -130 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 -70 0 1 {name=l22 sig_type=std_logic lab=divider_mid}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 20 0 0 {name=R2
W=1
L=25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 -10 0 1 {name=l24 sig_type=std_logic lab=divider_mid}
C {devices/lab_pin.sym} 1040 50 0 1 {name=l25 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 140 0 0 {name=R3
W=1
L=25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 110 0 1 {name=l27 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 140 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 140 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1240 110 0 1 {name=l30 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1240 170 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -100 -100 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} -100 -80 0 0 {name=p2 lab=ib_0}
C {devices/iopin.sym} -100 -60 0 0 {name=p3 lab=ib_45}
C {devices/iopin.sym} -100 -40 0 0 {name=p4 lab=ib_90}
C {devices/iopin.sym} -100 -20 0 0 {name=p5 lab=ib_135}
C {devices/iopin.sym} -100 0 0 0 {name=p6 lab=ib_s}
C {devices/iopin.sym} -100 20 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} -100 40 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -100 60 0 0 {name=p9 lab=vss}
