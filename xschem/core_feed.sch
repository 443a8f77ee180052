v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=trim}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=vcore}
C {devices/iopin.sym} -300 -40 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -80 0 0 {name=Rfeed
W=5.73
L=2.88
model=res_high_po
spiceprefix=X
mult=8}
C {devices/lab_pin.sym} 0 -110 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l2 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l3 sig_type=std_logic lab=vss}
T {Rfeed, eight strips of 5.73 by 2.88 um in parallel: 29.5 ohm at tt and 27 C, 34.2 ohm
at ss and 85 C, 24.8 ohm at ff and -40 C. It drops more where the units are strong, so
vcore settles lower at the fast and cold corners. 29.5 ohm is as low as the power row at
tt allows (33.9 mW), so that ss at 1.9 V and 85 C, which the sensor may leave untrimmed,
still meets the nf row (trim map, both states). 13.0 mA at ff_cold is 0.28 mA/um
of the 45.8 um of poly} 60 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=Mbypass
L=0.15
W=4800
nf=96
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
C {devices/lab_pin.sym} 420 -110 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l5 sig_type=std_logic lab=bypass_b}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l6 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {Mbypass, 4800/0.15 in 96 fingers: on while trim is high, so that the banks run at the
full supply where the sensor reads a weak gm/T. It drops 10 mV at ss_hot (19 mV at
2400 um, which cost 0.018 dB of nf there)} 460 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=Minv_p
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 90 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 120 0 0 {name=l9 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 420 150 0 1 {name=l10 sig_type=std_logic lab=bypass_b}
C {devices/lab_pin.sym} 420 120 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=Minv_n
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 210 0 1 {name=l12 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 380 240 0 0 {name=l13 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 420 270 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 240 0 1 {name=l15 sig_type=std_logic lab=vss}
T {Mbypass's gate drive, pfet 4/0.15 and nfet 2/0.15: the gate only moves when trim does.
The pull-down runs through Rslew, so the bypass turns off at once but on slowly} 460 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=Mdecap
L=2
W=160
nf=16
mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 210 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 240 0 0 {name=l17 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 20 270 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l19 sig_type=std_logic lab=vss}
T {Mdecap, 640 gates of 10/2 um as one device (nf 16, mult 40): 100 pF on vcore. A thin-oxide
gate holds about 7.9 fF/um2 against the MIM's 2 fF/um2, and vcore stays far above the
threshold, so the gate's voltage dependence does not matter} 60 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 800 180 0 0 {name=Rslew
W=0.35
L=27.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 150 0 1 {name=l30 sig_type=std_logic lab=bypass_b}
C {devices/lab_pin.sym} 800 210 0 1 {name=l31 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 780 180 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 180 0 0 {name=Cslew model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 1000 150 0 1 {name=l33 sig_type=std_logic lab=bypass_b}
C {devices/lab_pin.sym} 1000 210 0 1 {name=l34 sig_type=std_logic lab=vcore}
T {Rslew 0.35/27.5 (about 25 kohm) and Cslew 11 MIM units (about 20 pF) from the gate to vcore,
bottom plate on vcore: once Mbypass starts to conduct, vcore's rise pulls the gate back through
Cslew, so vcore climbs at Rslew's current over Cslew, about 0.25 us for the step at ss_hot.
A step within tens of nanoseconds made the bank outputs jump by 0.5 V and kicked the TIAs'
common modes by 60 mV through the output couplers (lnta_rx_hr's rx_tran at ss_hot);
slewed, they stay within 3.2 mV} 760 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1300 180 0 0 {name=Rdelay
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 150 0 1 {name=l101 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l102 sig_type=std_logic lab=trim_delay}
C {devices/lab_pin.sym} 1280 180 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 180 0 0 {name=Cdelay
L=10
W=140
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
C {devices/lab_pin.sym} 1520 150 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 180 0 0 {name=l106 sig_type=std_logic lab=trim_delay}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 120 0 0 {name=Mdelay1_p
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
C {devices/lab_pin.sym} 1720 150 0 1 {name=l108 sig_type=std_logic lab=delay_b}
C {devices/lab_pin.sym} 1720 90 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l110 sig_type=std_logic lab=trim_delay}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 240 0 0 {name=Mdelay1_n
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
C {devices/lab_pin.sym} 1720 210 0 1 {name=l112 sig_type=std_logic lab=delay_b}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 240 0 0 {name=l114 sig_type=std_logic lab=trim_delay}
C {devices/lab_pin.sym} 1720 240 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 120 0 0 {name=Mdelay2_p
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
C {devices/lab_pin.sym} 1920 150 0 1 {name=l116 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 1920 90 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 120 0 0 {name=l118 sig_type=std_logic lab=delay_b}
C {devices/lab_pin.sym} 1920 120 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 240 0 0 {name=Mdelay2_n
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
C {devices/lab_pin.sym} 1920 210 0 1 {name=l120 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 240 0 0 {name=l122 sig_type=std_logic lab=delay_b}
C {devices/lab_pin.sym} 1920 240 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 240 0 0 {name=Mfinish
L=0.5
W=0.7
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
C {devices/lab_pin.sym} 2120 210 0 1 {name=l124 sig_type=std_logic lab=bypass_b}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 240 0 0 {name=l126 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 2120 240 0 1 {name=l127 sig_type=std_logic lab=vss}
T {Mfinish 0.7/0.5 ends the slew: trim delayed by Rdelay (0.35/110, about 100 kohm) into
Cdelay's 1400 um2 of gate and two inverters turns it on about 0.7 us after the trim edge,
once vcore is up, and it takes the gate the rest of the way down within about 0.2 us.
Without it the gate's tail through Rslew kept vcore rising, and out_n moved by 11.4 mV
in rx_tran's window from 1.8 us at ss_hot. Fired 0.55 us after the edge at 2/0.15 it
kicked the TIAs' common modes by 14.8 mV} 1300 320 0 0 0.25 0.25 {}
