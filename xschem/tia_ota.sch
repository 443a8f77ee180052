v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {ib diode, bias_mirror sinks 20 uA; L 1 for matching} -60 -720 0 0 0.25 0.25 {}
T {tails: 160 units for the pair (1.6 mA), 4 for the CM amplifier (40 uA)} -60 -690 0 0 0.25 0.25 {}
T {lvt pair with its well on the tail, for the 0.57 to 0.63 V input common mode} -60 -490 0 0 0.25 0.25 {}
T {6 x 960/2 um each, 0.8 mA in moderate inversion: the area holds flicker down in 1 to 90 kHz} -60 -465 0 0 0.25 0.25 {}
T {loads 20 x 56/8 um, gated from the R1 midpoint, so the first-stage CM is a diode; Vov near 0.2 V keeps xa low} -60 -140 0 0 0.25 0.25 {}
T {R1 about 8 k each: with the loads' 100 pF of gate the cmx pole settles within the start-up row} -60 -115 0 0 0.25 0.25 {}
T {class AB: each pull-up copies the opposite sink, 1/4 x 32/3 = 2.67 times} 640 -620 0 0 0.25 0.25 {}
T {M6 and M8 are the loads' 56/8 unit, so the quiescent tracks them: 156 uA sink, 415 uA pull-up per side at tt} 640 -595 0 0 0.25 0.25 {}
T {M6 at Vov near 0.2 V keeps the gm that the output needs for in-band linearity} 640 -570 0 0 0.25 0.25 {}
T {Miller cap 32 units (59 pF), bottom plate on the output, for the 16 times larger first-stage gm} 640 90 0 0 0.25 0.25 {}
T {RZ about 560 ohm: between the output-pole zero and the plateau that a larger RZ feeds forward} 640 115 0 0 0.25 0.25 {}
T {CM sense 21 k each, about 4 % of the R_F load} 1540 -640 0 0 0.25 0.25 {}
T {M11 returns half of the MEP current into cmd, so MD2 carries 10 uA} 1540 160 0 0 0.25 0.25 {}
T {and the gain into the pull-downs is three times a plain diode} 1540 185 0 0 0.25 0.25 {}
T {a high sensed CM steers the whole tail into the pull-downs, which} 1540 210 0 0 0.25 0.25 {}
T {also pulls the outputs off vdd when the input pair is cut off} 1540 235 0 0 0.25 0.25 {}
T {trim high doubles the output stage: M6PT to M10NT copy M6, M8, M9, M7 and M10 at their own sizes,} -60 300 0 0 0.25 0.25 {}
T {so the trimmed quiescent is twice today's for the twice larger signal current of R_F/2} -60 325 0 0 0.25 0.25 {}
T {the pull-up copy has its own M8/M9 mirror, so yp keeps its pole in both states} 1160 325 0 0 0.25 0.25 {}
T {MSWA, MSWB 40/0.15 um: about 70 ohm at ss_hot into the copies' 12 pF of gate, a pole near 180 MHz} 160 665 0 0 0.25 0.25 {}
T {MSWC 4/0.15 um into the 0.3 pF of M10PT and M10NT; MOFFA to MOFFC hold the copies' gates at vss while trim is low} 160 690 0 0 0.25 0.25 {}
T {MINVP, MINVN: trim_b for the gate clamps, minimum size} -60 715 0 0 0.25 0.25 {}
T {Miller branch, switched in with the output stage: RZT with its switch about RZ, CCT 24 units,} 160 900 0 0 0.25 0.25 {}
T {so RZ halves and Cc rises 1.75 times for the doubled gm2 and the larger feedback factor of the doubled C_F} 160 925 0 0 0.25 0.25 {}
T {Off, the branch floats on the output behind CCT, and the switch's leakage holds it near xa.} 160 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MB
L=1
W=8
nf=2
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l4 sig_type=std_logic lab=ib}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MT
L=1
W=8
nf=2
mult=160
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l8 sig_type=std_logic lab=ib}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MTC
L=1
W=8
nf=2
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l10 sig_type=std_logic lab=cmtail}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l12 sig_type=std_logic lab=ib}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M1P
L=2
W=960
nf=48
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l14 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l16 sig_type=std_logic lab=inp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=M1N
L=2
W=960
nf=48
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l18 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l20 sig_type=std_logic lab=inn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M3P
L=8
W=56
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l21 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l24 sig_type=std_logic lab=cmx_load}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M3N
L=8
W=56
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l25 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l28 sig_type=std_logic lab=cmx_load}
C {sky130_fd_pr/res_high_po.sym} 400 -260 0 0 {name=R1P
W=0.35
L=7.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -290 0 1 {name=l29 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l30 sig_type=std_logic lab=cmx}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -260 0 0 {name=R1N
W=0.35
L=7.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -290 0 1 {name=l32 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l33 sig_type=std_logic lab=cmx}
C {devices/lab_pin.sym} 480 -260 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -200 0 0 {name=M6P
L=8
W=56
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l35 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l38 sig_type=std_logic lab=xa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -200 0 0 {name=M6N
L=8
W=56
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l39 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l42 sig_type=std_logic lab=xb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -200 0 0 {name=M8P
L=8
W=56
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
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l43 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l46 sig_type=std_logic lab=xa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -200 0 0 {name=M8N
L=8
W=56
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
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l47 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l50 sig_type=std_logic lab=xb}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=M9P
L=1
W=8
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l52 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l54 sig_type=std_logic lab=yp}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 0 {name=M9N
L=1
W=8
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l56 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l58 sig_type=std_logic lab=yn}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=M7P
L=1
W=8
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l60 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l62 sig_type=std_logic lab=yp}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=M7N
L=1
W=8
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l64 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l66 sig_type=std_logic lab=yn}
C {sky130_fd_pr/res_high_po.sym} 800 -80 0 0 {name=RZP
W=2
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -110 0 1 {name=l67 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 800 -50 0 1 {name=l68 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -80 0 0 {name=RZN
W=2
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -110 0 1 {name=l70 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1000 -50 0 1 {name=l71 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 20 0 0 {name=CCP model=cap_mim_m3_1 W=30 L=30 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 700 -10 0 1 {name=l73 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 700 50 0 1 {name=l74 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 20 0 0 {name=CCN model=cap_mim_m3_1 W=30 L=30 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 900 -10 0 1 {name=l75 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 900 50 0 1 {name=l76 sig_type=std_logic lab=outn}
T {Vcmx_probe: 0 V loop probe between R1 and the loads' gates, for the loops testbench's first-stage CM margin.
It stands here, as Vcm_probe_p and _n do, because the OTA is not drawn; a drawn OTA takes it one level up} 820 -420 0 0 0.25 0.25 {}
C {devices/vsource.sym} 800 -330 0 0 {name=Vcmx_probe value=0 savecurrent=false}
C {devices/lab_pin.sym} 800 -360 0 1 {name=l300 sig_type=std_logic lab=cmx}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l301 sig_type=std_logic lab=cmx_load}
C {devices/vsource.sym} 1600 -560 0 0 {name=Vcm_probe_p value=0 savecurrent=false}
C {devices/lab_pin.sym} 1600 -590 0 1 {name=l77 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1600 -530 0 1 {name=l78 sig_type=std_logic lab=senp}
C {devices/vsource.sym} 1800 -560 0 0 {name=Vcm_probe_n value=0 savecurrent=false}
C {devices/lab_pin.sym} 1800 -590 0 1 {name=l79 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1800 -530 0 1 {name=l80 sig_type=std_logic lab=senn}
C {sky130_fd_pr/res_high_po.sym} 1600 -460 0 0 {name=RCP
W=0.35
L=21
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -490 0 1 {name=l81 sig_type=std_logic lab=senp}
C {devices/lab_pin.sym} 1600 -430 0 1 {name=l82 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 1580 -460 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -460 0 0 {name=RCN
W=0.35
L=21
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -490 0 1 {name=l84 sig_type=std_logic lab=senn}
C {devices/lab_pin.sym} 1800 -430 0 1 {name=l85 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 1780 -460 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=MEP
L=0.5
W=40
nf=8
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
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l87 sig_type=std_logic lab=cmtail}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l88 sig_type=std_logic lab=cmm}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l89 sig_type=std_logic lab=cmtail}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l90 sig_type=std_logic lab=cms}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -300 0 0 {name=MEN
L=0.5
W=40
nf=8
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
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l91 sig_type=std_logic lab=cmtail}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l92 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l93 sig_type=std_logic lab=cmtail}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l94 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -100 0 0 {name=MD1
L=0.6
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l95 sig_type=std_logic lab=cmm}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l98 sig_type=std_logic lab=cmm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 100 0 0 {name=M11
L=0.6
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
C {devices/lab_pin.sym} 1720 70 0 1 {name=l99 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l102 sig_type=std_logic lab=cmm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -100 0 0 {name=MD2
L=0.6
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
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l103 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l106 sig_type=std_logic lab=cmd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -100 0 0 {name=M10P
L=0.6
W=2
nf=1
mult=25
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l107 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l110 sig_type=std_logic lab=cmd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -100 0 0 {name=M10N
L=0.6
W=2
nf=1
mult=25
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l111 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l114 sig_type=std_logic lab=cmd}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -300 -580 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -300 -560 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -300 -540 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -300 -520 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -300 -500 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} -300 -480 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 -460 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MINVP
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
C {devices/lab_pin.sym} 20 390 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 450 0 1 {name=l116 sig_type=std_logic lab=trim_b}
C {devices/lab_pin.sym} 20 420 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 420 0 0 {name=l118 sig_type=std_logic lab=trim}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MINVN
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
C {devices/lab_pin.sym} 20 590 0 1 {name=l119 sig_type=std_logic lab=trim_b}
C {devices/lab_pin.sym} 20 650 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 620 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 620 0 0 {name=l122 sig_type=std_logic lab=trim}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=MSWA
L=0.15
W=40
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
C {devices/lab_pin.sym} 220 390 0 1 {name=l123 sig_type=std_logic lab=xa_trim}
C {devices/lab_pin.sym} 220 450 0 1 {name=l124 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 220 420 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 420 0 0 {name=l126 sig_type=std_logic lab=trim}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=MOFFA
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
C {devices/lab_pin.sym} 220 590 0 1 {name=l127 sig_type=std_logic lab=xa_trim}
C {devices/lab_pin.sym} 220 650 0 1 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 620 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 620 0 0 {name=l130 sig_type=std_logic lab=trim_b}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=MSWB
L=0.15
W=40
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
C {devices/lab_pin.sym} 420 390 0 1 {name=l131 sig_type=std_logic lab=xb_trim}
C {devices/lab_pin.sym} 420 450 0 1 {name=l132 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 420 420 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 420 0 0 {name=l134 sig_type=std_logic lab=trim}
C {sky130_fd_pr/nfet_01v8.sym} 400 620 0 0 {name=MOFFB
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
C {devices/lab_pin.sym} 420 590 0 1 {name=l135 sig_type=std_logic lab=xb_trim}
C {devices/lab_pin.sym} 420 650 0 1 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 620 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 620 0 0 {name=l138 sig_type=std_logic lab=trim_b}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=MSWC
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
C {devices/lab_pin.sym} 620 390 0 1 {name=l139 sig_type=std_logic lab=cmd_trim}
C {devices/lab_pin.sym} 620 450 0 1 {name=l140 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 620 420 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 420 0 0 {name=l142 sig_type=std_logic lab=trim}
C {sky130_fd_pr/nfet_01v8.sym} 600 620 0 0 {name=MOFFC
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
C {devices/lab_pin.sym} 620 590 0 1 {name=l143 sig_type=std_logic lab=cmd_trim}
C {devices/lab_pin.sym} 620 650 0 1 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 620 0 1 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 620 0 0 {name=l146 sig_type=std_logic lab=trim_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 620 0 0 {name=M6PT
L=8
W=56
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 590 0 1 {name=l147 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 650 0 1 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 620 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 620 0 0 {name=l150 sig_type=std_logic lab=xa_trim}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 620 0 0 {name=M6NT
L=8
W=56
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 590 0 1 {name=l151 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1020 650 0 1 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 620 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 620 0 0 {name=l154 sig_type=std_logic lab=xb_trim}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 620 0 0 {name=M8PT
L=8
W=56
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
C {devices/lab_pin.sym} 1220 590 0 1 {name=l155 sig_type=std_logic lab=yn_trim}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 620 0 0 {name=l158 sig_type=std_logic lab=xa_trim}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 620 0 0 {name=M8NT
L=8
W=56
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
C {devices/lab_pin.sym} 1420 590 0 1 {name=l159 sig_type=std_logic lab=yp_trim}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 620 0 1 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 620 0 0 {name=l162 sig_type=std_logic lab=xb_trim}
C {sky130_fd_pr/pfet_01v8.sym} 1200 420 0 0 {name=M9PT
L=1
W=8
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l164 sig_type=std_logic lab=yp_trim}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l166 sig_type=std_logic lab=yp_trim}
C {sky130_fd_pr/pfet_01v8.sym} 1400 420 0 0 {name=M9NT
L=1
W=8
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l168 sig_type=std_logic lab=yn_trim}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 420 0 0 {name=l170 sig_type=std_logic lab=yn_trim}
C {sky130_fd_pr/pfet_01v8.sym} 800 420 0 0 {name=M7PT
L=1
W=8
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 390 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 450 0 1 {name=l172 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 420 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 420 0 0 {name=l174 sig_type=std_logic lab=yp_trim}
C {sky130_fd_pr/pfet_01v8.sym} 1000 420 0 0 {name=M7NT
L=1
W=8
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l176 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 420 0 0 {name=l178 sig_type=std_logic lab=yn_trim}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 620 0 0 {name=M10PT
L=0.6
W=2
nf=1
mult=25
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 590 0 1 {name=l179 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1620 650 0 1 {name=l180 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 620 0 1 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 620 0 0 {name=l182 sig_type=std_logic lab=cmd_trim}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 620 0 0 {name=M10NT
L=0.6
W=2
nf=1
mult=25
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 590 0 1 {name=l183 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l184 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 620 0 1 {name=l185 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 620 0 0 {name=l186 sig_type=std_logic lab=cmd_trim}
C {sky130_fd_pr/nfet_01v8.sym} 200 820 0 0 {name=MSWZP
L=0.15
W=40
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
C {devices/lab_pin.sym} 220 790 0 1 {name=l187 sig_type=std_logic lab=rzp_trim}
C {devices/lab_pin.sym} 220 850 0 1 {name=l188 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 220 820 0 1 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 820 0 0 {name=l190 sig_type=std_logic lab=trim}
C {sky130_fd_pr/nfet_01v8.sym} 400 820 0 0 {name=MSWZN
L=0.15
W=40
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
C {devices/lab_pin.sym} 420 790 0 1 {name=l191 sig_type=std_logic lab=rzn_trim}
C {devices/lab_pin.sym} 420 850 0 1 {name=l192 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 420 820 0 1 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 820 0 0 {name=l194 sig_type=std_logic lab=trim}
C {sky130_fd_pr/res_high_po.sym} 600 820 0 0 {name=RZTP
W=2
L=1.92
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 790 0 1 {name=l195 sig_type=std_logic lab=zp_trim}
C {devices/lab_pin.sym} 600 850 0 1 {name=l196 sig_type=std_logic lab=rzp_trim}
C {devices/lab_pin.sym} 580 820 0 0 {name=l197 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 820 0 0 {name=RZTN
W=2
L=1.92
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 790 0 1 {name=l198 sig_type=std_logic lab=zn_trim}
C {devices/lab_pin.sym} 800 850 0 1 {name=l199 sig_type=std_logic lab=rzn_trim}
C {devices/lab_pin.sym} 780 820 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 820 0 0 {name=CCTP model=cap_mim_m3_1 W=30 L=30 MF=24 spiceprefix=X}
C {devices/lab_pin.sym} 1000 790 0 1 {name=l201 sig_type=std_logic lab=zp_trim}
C {devices/lab_pin.sym} 1000 850 0 1 {name=l202 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 820 0 0 {name=CCTN model=cap_mim_m3_1 W=30 L=30 MF=24 spiceprefix=X}
C {devices/lab_pin.sym} 1200 790 0 1 {name=l203 sig_type=std_logic lab=zn_trim}
C {devices/lab_pin.sym} 1200 850 0 1 {name=l204 sig_type=std_logic lab=outn}
C {devices/iopin.sym} -300 -440 0 0 {name=p9 lab=trim}
