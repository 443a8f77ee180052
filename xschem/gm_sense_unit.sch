v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {replica unit: the lnta_unit_sw inverter with a header and a footer of its own,
which switch it off while the sensor is off} 0 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -180 0 0 {name=M4
L=0.15
W=300
nf=4
mult=units
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -180 0 0 {name=l2 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l3 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -60 0 0 {name=M2
L=0.35
W=10
nf=4
mult=units
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l5 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l7 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=M1
L=0.15
W=5
nf=4
mult=units
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 30 0 1 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 80 60 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 120 90 0 1 {name=l11 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} 120 60 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 180 0 0 {name=M3
L=0.15
W=120
nf=4
mult=units
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 150 0 1 {name=l13 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} 80 180 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 210 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 180 0 1 {name=l16 sig_type=std_logic lab=vss}
T {header and footer as in lnta_unit_sw (300/0.15 and 120/0.15),
so that the replica's gm carries the banks' switch loss} 160 -200 0 0 0.25 0.25 {}
T {M1 and M2 are the unit inverter of the banks, four fingers each,
so that the replica's gm/T follows the banks' at every point} 160 -70 0 0 0.25 0.25 {}
C {devices/iopin.sym} -100 -100 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -100 -80 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -100 -60 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -100 -40 0 0 {name=p4 lab=en_b}
C {devices/iopin.sym} -100 -20 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -100 0 0 0 {name=p6 lab=vss}
