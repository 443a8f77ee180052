v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {unit inverter, 3.1 mS and 0.33 mA at tt, about 26 fF at its input} 0 -160 0 0 0.3 0.3 {}
T {four fingers each: the models have no gate resistance,
so a long single finger would add noise that no figure shows} 0 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -60 0 0 {name=M2
L=0.35
W=10
nf=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=M1
L=0.15
W=5
nf=4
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
C {devices/lab_pin.sym} 120 -90 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l3 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l4 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 120 30 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 80 60 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 120 90 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -100 -100 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -100 -80 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -100 -60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -100 -40 0 0 {name=p4 lab=vss}
