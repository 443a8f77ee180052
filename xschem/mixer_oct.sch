v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {path k takes mix_p on its p input during lo_k and on its n input during lo_(k+180), mix_n the other way round} 0 -160 0 0 0.3 0.3 {}
T {W 120 um in 24 fingers, L 0.15 um, the switch of mixer_quad
Each switch carries the whole RF current during its 12.5% slot, so it keeps the four-phase
on-resistance (about 14 ohm at tt and 21 ohm at ss_hot) and the LNTA sees the same RF load,
which lets one C_lag serve both receivers. 0.36 pF per LO phase when on, as in mixer_quad.} 0 240 0 0 0.25 0.25 {}
T {drain to the mix side, because it has one diffusion fewer than the source
and the mix node capacitance steals RF current, while the TIA side is shorted by C_sh;
each mix node carries eight drains, four more than in mixer_quad (about 0.22 pF)} 0 330 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=p0_p}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vss}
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
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=lo_45}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=p45_p}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vss}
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
C {devices/lab_pin.sym} 560 -30 0 1 {name=l9 sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} 520 0 0 0 {name=l10 sig_type=std_logic lab=lo_90}
C {devices/lab_pin.sym} 560 30 0 1 {name=l11 sig_type=std_logic lab=p90_p}
C {devices/lab_pin.sym} 560 0 0 1 {name=l12 sig_type=std_logic lab=vss}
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
C {devices/lab_pin.sym} 780 -30 0 1 {name=l13 sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} 740 0 0 0 {name=l14 sig_type=std_logic lab=lo_135}
C {devices/lab_pin.sym} 780 30 0 1 {name=l15 sig_type=std_logic lab=p135_p}
C {devices/lab_pin.sym} 780 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=M5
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
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l17 sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} 960 0 0 0 {name=l18 sig_type=std_logic lab=lo_180}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l19 sig_type=std_logic lab=p0_n}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M6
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l21 sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=lo_225}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l23 sig_type=std_logic lab=p45_n}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 0 0 0 {name=M7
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
C {devices/lab_pin.sym} 1440 -30 0 1 {name=l25 sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l26 sig_type=std_logic lab=lo_270}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l27 sig_type=std_logic lab=p90_n}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 0 0 0 {name=M8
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
C {devices/lab_pin.sym} 1660 -30 0 1 {name=l29 sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l30 sig_type=std_logic lab=lo_315}
C {devices/lab_pin.sym} 1660 30 0 1 {name=l31 sig_type=std_logic lab=p135_n}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=M9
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
C {devices/lab_pin.sym} 120 130 0 1 {name=l33 sig_type=std_logic lab=mix_n}
C {devices/lab_pin.sym} 80 160 0 0 {name=l34 sig_type=std_logic lab=lo_0}
C {devices/lab_pin.sym} 120 190 0 1 {name=l35 sig_type=std_logic lab=p0_n}
C {devices/lab_pin.sym} 120 160 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 160 0 0 {name=M10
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
C {devices/lab_pin.sym} 340 130 0 1 {name=l37 sig_type=std_logic lab=mix_n}
C {devices/lab_pin.sym} 300 160 0 0 {name=l38 sig_type=std_logic lab=lo_45}
C {devices/lab_pin.sym} 340 190 0 1 {name=l39 sig_type=std_logic lab=p45_n}
C {devices/lab_pin.sym} 340 160 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 160 0 0 {name=M11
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
C {devices/lab_pin.sym} 560 130 0 1 {name=l41 sig_type=std_logic lab=mix_n}
C {devices/lab_pin.sym} 520 160 0 0 {name=l42 sig_type=std_logic lab=lo_90}
C {devices/lab_pin.sym} 560 190 0 1 {name=l43 sig_type=std_logic lab=p90_n}
C {devices/lab_pin.sym} 560 160 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 160 0 0 {name=M12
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
C {devices/lab_pin.sym} 780 130 0 1 {name=l45 sig_type=std_logic lab=mix_n}
C {devices/lab_pin.sym} 740 160 0 0 {name=l46 sig_type=std_logic lab=lo_135}
C {devices/lab_pin.sym} 780 190 0 1 {name=l47 sig_type=std_logic lab=p135_n}
C {devices/lab_pin.sym} 780 160 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 160 0 0 {name=M13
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
C {devices/lab_pin.sym} 1000 130 0 1 {name=l49 sig_type=std_logic lab=mix_n}
C {devices/lab_pin.sym} 960 160 0 0 {name=l50 sig_type=std_logic lab=lo_180}
C {devices/lab_pin.sym} 1000 190 0 1 {name=l51 sig_type=std_logic lab=p0_p}
C {devices/lab_pin.sym} 1000 160 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=M14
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
C {devices/lab_pin.sym} 1220 130 0 1 {name=l53 sig_type=std_logic lab=mix_n}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l54 sig_type=std_logic lab=lo_225}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l55 sig_type=std_logic lab=p45_p}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 160 0 0 {name=M15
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
C {devices/lab_pin.sym} 1440 130 0 1 {name=l57 sig_type=std_logic lab=mix_n}
C {devices/lab_pin.sym} 1400 160 0 0 {name=l58 sig_type=std_logic lab=lo_270}
C {devices/lab_pin.sym} 1440 190 0 1 {name=l59 sig_type=std_logic lab=p90_p}
C {devices/lab_pin.sym} 1440 160 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 160 0 0 {name=M16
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
C {devices/lab_pin.sym} 1660 130 0 1 {name=l61 sig_type=std_logic lab=mix_n}
C {devices/lab_pin.sym} 1620 160 0 0 {name=l62 sig_type=std_logic lab=lo_315}
C {devices/lab_pin.sym} 1660 190 0 1 {name=l63 sig_type=std_logic lab=p135_p}
C {devices/lab_pin.sym} 1660 160 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -100 -160 0 0 {name=p1 lab=mix_p}
C {devices/iopin.sym} -100 -140 0 0 {name=p2 lab=mix_n}
C {devices/iopin.sym} -100 -120 0 0 {name=p3 lab=lo_0}
C {devices/iopin.sym} -100 -100 0 0 {name=p4 lab=lo_45}
C {devices/iopin.sym} -100 -80 0 0 {name=p5 lab=lo_90}
C {devices/iopin.sym} -100 -60 0 0 {name=p6 lab=lo_135}
C {devices/iopin.sym} -100 -40 0 0 {name=p7 lab=lo_180}
C {devices/iopin.sym} -100 -20 0 0 {name=p8 lab=lo_225}
C {devices/iopin.sym} -100 0 0 0 {name=p9 lab=lo_270}
C {devices/iopin.sym} -100 20 0 0 {name=p10 lab=lo_315}
C {devices/iopin.sym} -100 40 0 0 {name=p11 lab=p0_p}
C {devices/iopin.sym} -100 60 0 0 {name=p12 lab=p0_n}
C {devices/iopin.sym} -100 80 0 0 {name=p13 lab=p45_p}
C {devices/iopin.sym} -100 100 0 0 {name=p14 lab=p45_n}
C {devices/iopin.sym} -100 120 0 0 {name=p15 lab=p90_p}
C {devices/iopin.sym} -100 140 0 0 {name=p16 lab=p90_n}
C {devices/iopin.sym} -100 160 0 0 {name=p17 lab=p135_p}
C {devices/iopin.sym} -100 180 0 0 {name=p18 lab=p135_n}
C {devices/iopin.sym} -100 200 0 0 {name=p19 lab=vss}