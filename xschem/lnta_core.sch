v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=rf}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=rf_fb}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=am_out}
C {devices/iopin.sym} -300 -40 0 0 {name=p4 lab=gate_n}
C {devices/iopin.sym} -300 -20 0 0 {name=p5 lab=gate_n_fb}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=gate_p}
C {devices/iopin.sym} -300 20 0 0 {name=p7 lab=gate_p_fb}
C {devices/iopin.sym} -300 40 0 0 {name=p8 lab=out_n}
C {devices/iopin.sym} -300 60 0 0 {name=p9 lab=out_p}
C {devices/iopin.sym} -300 80 0 0 {name=p10 lab=seg_en_0}
C {devices/iopin.sym} -300 100 0 0 {name=p11 lab=seg_en_1}
C {devices/iopin.sym} -300 120 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -300 140 0 0 {name=p13 lab=vss}
C {devices/iopin.sym} -300 160 0 0 {name=p14 lab=vcore}
T {Am, 15 units: Rin near 47 ohm at tt and 59 ohm at ss_hot} 0 -180 0 0 0.3 0.3 {}
C {lnta_unit.sym} 0 -80 0 0 {name=xam1}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l1 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l2 sig_type=std_logic lab=am_out}
C {devices/lab_pin.sym} 0 -110 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lnta_unit.sym} 100 -80 0 0 {name=xam2}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l5 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l6 sig_type=std_logic lab=am_out}
C {devices/lab_pin.sym} 100 -110 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -50 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lnta_unit.sym} 200 -80 0 0 {name=xam3}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l9 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l10 sig_type=std_logic lab=am_out}
C {devices/lab_pin.sym} 200 -110 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lnta_unit.sym} 300 -80 0 0 {name=xam4}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l13 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l14 sig_type=std_logic lab=am_out}
C {devices/lab_pin.sym} 300 -110 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -50 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lnta_unit.sym} 400 -80 0 0 {name=xam5}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l17 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l18 sig_type=std_logic lab=am_out}
C {devices/lab_pin.sym} 400 -110 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lnta_unit.sym} 500 -80 0 0 {name=xam6}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l21 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l22 sig_type=std_logic lab=am_out}
C {devices/lab_pin.sym} 500 -110 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -50 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lnta_unit.sym} 600 -80 0 0 {name=xam7}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l25 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l26 sig_type=std_logic lab=am_out}
C {devices/lab_pin.sym} 600 -110 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lnta_unit.sym} 700 -80 0 0 {name=xam8}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l29 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l30 sig_type=std_logic lab=am_out}
C {devices/lab_pin.sym} 700 -110 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lnta_unit.sym} 800 -80 0 0 {name=xam9}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l33 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l34 sig_type=std_logic lab=am_out}
C {devices/lab_pin.sym} 800 -110 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -50 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lnta_unit.sym} 900 -80 0 0 {name=xam10}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l37 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l38 sig_type=std_logic lab=am_out}
C {devices/lab_pin.sym} 900 -110 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -50 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lnta_unit.sym} 1000 -80 0 0 {name=xam11}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l41 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l42 sig_type=std_logic lab=am_out}
C {devices/lab_pin.sym} 1000 -110 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 -50 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lnta_unit.sym} 1100 -80 0 0 {name=xam12}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=l45 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 1120 -80 0 1 {name=l46 sig_type=std_logic lab=am_out}
C {devices/lab_pin.sym} 1100 -110 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -50 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lnta_unit.sym} 1200 -80 0 0 {name=xam13}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=l49 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l50 sig_type=std_logic lab=am_out}
C {devices/lab_pin.sym} 1200 -110 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 -50 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lnta_unit.sym} 1300 -80 0 0 {name=xam14}
C {devices/lab_pin.sym} 1280 -80 0 0 {name=l349 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=l350 sig_type=std_logic lab=am_out}
C {devices/lab_pin.sym} 1300 -110 0 1 {name=l351 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -50 0 1 {name=l352 sig_type=std_logic lab=vss}
C {lnta_unit.sym} 1400 -80 0 0 {name=xam15}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l353 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l354 sig_type=std_logic lab=am_out}
C {devices/lab_pin.sym} 1400 -110 0 1 {name=l355 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -50 0 1 {name=l356 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 -80 0 0 {name=Rf
W=5.73
L=3.57
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -110 0 1 {name=l53 sig_type=std_logic lab=am_out}
C {devices/lab_pin.sym} 1560 -50 0 1 {name=l54 sig_type=std_logic lab=rf_fb}
C {devices/lab_pin.sym} 1540 -80 0 0 {name=l55 sig_type=std_logic lab=vss}
T {Rf, 275 ohm at tt, 5.73 um wide to keep the head small.
Its far end is a port, so that the level above closes the loop} 1620 -130 0 0 0.3 0.3 {}
T {gmn, 24 units: gmn/gmp 6.0, which recentres the gain that C_lag takes from the n path.
Segment 0 (xgn1 to xgn12) always on, segment 1 (xgn13 to xgn18) on seg_en_0, segment 2 (xgn19 to xgn24) on seg_en_1} 0 140 0 0 0.3 0.3 {}
C {lnta_unit_sw.sym} 0 240 0 0 {name=xgn1}
C {devices/lab_pin.sym} 20 260 0 1 {name=l2000 sig_type=std_logic lab=source_n_gmn_0}
C {devices/lab_pin.sym} 20 220 0 1 {name=l2001 sig_type=std_logic lab=source_p_gmn_0}
C {devices/lab_pin.sym} -20 260 0 0 {name=l1000 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l1001 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 240 0 0 {name=l56 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 20 240 0 1 {name=l57 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 0 210 0 1 {name=l58 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 0 270 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 100 240 0 0 {name=xgn2}
C {devices/lab_pin.sym} 120 260 0 1 {name=l2002 sig_type=std_logic lab=source_n_gmn_0}
C {devices/lab_pin.sym} 120 220 0 1 {name=l2003 sig_type=std_logic lab=source_p_gmn_0}
C {devices/lab_pin.sym} 80 260 0 0 {name=l1002 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 220 0 0 {name=l1003 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 240 0 0 {name=l60 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 120 240 0 1 {name=l61 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 100 210 0 1 {name=l62 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 100 270 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 200 240 0 0 {name=xgn3}
C {devices/lab_pin.sym} 220 260 0 1 {name=l2004 sig_type=std_logic lab=source_n_gmn_0}
C {devices/lab_pin.sym} 220 220 0 1 {name=l2005 sig_type=std_logic lab=source_p_gmn_0}
C {devices/lab_pin.sym} 180 260 0 0 {name=l1004 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 220 0 0 {name=l1005 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 240 0 0 {name=l64 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 220 240 0 1 {name=l65 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 200 210 0 1 {name=l66 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 200 270 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 300 240 0 0 {name=xgn4}
C {devices/lab_pin.sym} 320 260 0 1 {name=l2006 sig_type=std_logic lab=source_n_gmn_0}
C {devices/lab_pin.sym} 320 220 0 1 {name=l2007 sig_type=std_logic lab=source_p_gmn_0}
C {devices/lab_pin.sym} 280 260 0 0 {name=l1006 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 220 0 0 {name=l1007 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 240 0 0 {name=l68 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 320 240 0 1 {name=l69 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 300 210 0 1 {name=l70 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 300 270 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 400 240 0 0 {name=xgn5}
C {devices/lab_pin.sym} 420 260 0 1 {name=l2008 sig_type=std_logic lab=source_n_gmn_0}
C {devices/lab_pin.sym} 420 220 0 1 {name=l2009 sig_type=std_logic lab=source_p_gmn_0}
C {devices/lab_pin.sym} 380 260 0 0 {name=l1008 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 220 0 0 {name=l1009 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 240 0 0 {name=l72 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 420 240 0 1 {name=l73 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 400 210 0 1 {name=l74 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 400 270 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 500 240 0 0 {name=xgn6}
C {devices/lab_pin.sym} 520 260 0 1 {name=l2010 sig_type=std_logic lab=source_n_gmn_0}
C {devices/lab_pin.sym} 520 220 0 1 {name=l2011 sig_type=std_logic lab=source_p_gmn_0}
C {devices/lab_pin.sym} 480 260 0 0 {name=l1010 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 220 0 0 {name=l1011 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 240 0 0 {name=l76 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 520 240 0 1 {name=l77 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 500 210 0 1 {name=l78 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 500 270 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 600 240 0 0 {name=xgn7}
C {devices/lab_pin.sym} 620 260 0 1 {name=l2012 sig_type=std_logic lab=source_n_gmn_0}
C {devices/lab_pin.sym} 620 220 0 1 {name=l2013 sig_type=std_logic lab=source_p_gmn_0}
C {devices/lab_pin.sym} 580 260 0 0 {name=l1012 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 220 0 0 {name=l1013 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 240 0 0 {name=l80 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 620 240 0 1 {name=l81 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 600 210 0 1 {name=l82 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 600 270 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 700 240 0 0 {name=xgn8}
C {devices/lab_pin.sym} 720 260 0 1 {name=l2014 sig_type=std_logic lab=source_n_gmn_0}
C {devices/lab_pin.sym} 720 220 0 1 {name=l2015 sig_type=std_logic lab=source_p_gmn_0}
C {devices/lab_pin.sym} 680 260 0 0 {name=l1014 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 220 0 0 {name=l1015 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 240 0 0 {name=l84 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 720 240 0 1 {name=l85 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 700 210 0 1 {name=l86 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 700 270 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 800 240 0 0 {name=xgn9}
C {devices/lab_pin.sym} 820 260 0 1 {name=l2016 sig_type=std_logic lab=source_n_gmn_0}
C {devices/lab_pin.sym} 820 220 0 1 {name=l2017 sig_type=std_logic lab=source_p_gmn_0}
C {devices/lab_pin.sym} 780 260 0 0 {name=l1016 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 220 0 0 {name=l1017 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 240 0 0 {name=l88 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 820 240 0 1 {name=l89 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 800 210 0 1 {name=l90 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 800 270 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 900 240 0 0 {name=xgn10}
C {devices/lab_pin.sym} 920 260 0 1 {name=l2018 sig_type=std_logic lab=source_n_gmn_0}
C {devices/lab_pin.sym} 920 220 0 1 {name=l2019 sig_type=std_logic lab=source_p_gmn_0}
C {devices/lab_pin.sym} 880 260 0 0 {name=l1018 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 220 0 0 {name=l1019 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 240 0 0 {name=l92 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 920 240 0 1 {name=l93 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 900 210 0 1 {name=l94 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 900 270 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 1000 240 0 0 {name=xgn11}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l2020 sig_type=std_logic lab=source_n_gmn_0}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l2021 sig_type=std_logic lab=source_p_gmn_0}
C {devices/lab_pin.sym} 980 260 0 0 {name=l1020 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 220 0 0 {name=l1021 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 240 0 0 {name=l96 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l97 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1000 210 0 1 {name=l98 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 0 380 0 0 {name=xgn12}
C {devices/lab_pin.sym} 20 400 0 1 {name=l2022 sig_type=std_logic lab=source_n_gmn_0}
C {devices/lab_pin.sym} 20 360 0 1 {name=l2023 sig_type=std_logic lab=source_p_gmn_0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1022 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 360 0 0 {name=l1023 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 380 0 0 {name=l100 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 20 380 0 1 {name=l101 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 0 350 0 1 {name=l102 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 0 410 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 100 380 0 0 {name=xgn13}
C {devices/lab_pin.sym} 120 400 0 1 {name=l2024 sig_type=std_logic lab=source_n_gmn_1}
C {devices/lab_pin.sym} 120 360 0 1 {name=l2025 sig_type=std_logic lab=source_p_gmn_1}
C {devices/lab_pin.sym} 80 400 0 0 {name=l1024 sig_type=std_logic lab=seg_en_0}
C {devices/lab_pin.sym} 80 360 0 0 {name=l1025 sig_type=std_logic lab=seg_en_0_b}
C {devices/lab_pin.sym} 80 380 0 0 {name=l104 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 120 380 0 1 {name=l105 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 100 350 0 1 {name=l106 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 100 410 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 200 380 0 0 {name=xgn14}
C {devices/lab_pin.sym} 220 400 0 1 {name=l2026 sig_type=std_logic lab=source_n_gmn_1}
C {devices/lab_pin.sym} 220 360 0 1 {name=l2027 sig_type=std_logic lab=source_p_gmn_1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l1026 sig_type=std_logic lab=seg_en_0}
C {devices/lab_pin.sym} 180 360 0 0 {name=l1027 sig_type=std_logic lab=seg_en_0_b}
C {devices/lab_pin.sym} 180 380 0 0 {name=l108 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 220 380 0 1 {name=l109 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 200 350 0 1 {name=l110 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 200 410 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 300 380 0 0 {name=xgn15}
C {devices/lab_pin.sym} 320 400 0 1 {name=l2028 sig_type=std_logic lab=source_n_gmn_1}
C {devices/lab_pin.sym} 320 360 0 1 {name=l2029 sig_type=std_logic lab=source_p_gmn_1}
C {devices/lab_pin.sym} 280 400 0 0 {name=l1028 sig_type=std_logic lab=seg_en_0}
C {devices/lab_pin.sym} 280 360 0 0 {name=l1029 sig_type=std_logic lab=seg_en_0_b}
C {devices/lab_pin.sym} 280 380 0 0 {name=l112 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 320 380 0 1 {name=l113 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 300 350 0 1 {name=l114 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 300 410 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 400 380 0 0 {name=xgn16}
C {devices/lab_pin.sym} 420 400 0 1 {name=l2030 sig_type=std_logic lab=source_n_gmn_1}
C {devices/lab_pin.sym} 420 360 0 1 {name=l2031 sig_type=std_logic lab=source_p_gmn_1}
C {devices/lab_pin.sym} 380 400 0 0 {name=l1030 sig_type=std_logic lab=seg_en_0}
C {devices/lab_pin.sym} 380 360 0 0 {name=l1031 sig_type=std_logic lab=seg_en_0_b}
C {devices/lab_pin.sym} 380 380 0 0 {name=l116 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 420 380 0 1 {name=l117 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 400 350 0 1 {name=l118 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 400 410 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 500 380 0 0 {name=xgn17}
C {devices/lab_pin.sym} 520 400 0 1 {name=l2032 sig_type=std_logic lab=source_n_gmn_1}
C {devices/lab_pin.sym} 520 360 0 1 {name=l2033 sig_type=std_logic lab=source_p_gmn_1}
C {devices/lab_pin.sym} 480 400 0 0 {name=l1032 sig_type=std_logic lab=seg_en_0}
C {devices/lab_pin.sym} 480 360 0 0 {name=l1033 sig_type=std_logic lab=seg_en_0_b}
C {devices/lab_pin.sym} 480 380 0 0 {name=l120 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 520 380 0 1 {name=l121 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 500 350 0 1 {name=l122 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 500 410 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 600 380 0 0 {name=xgn18}
C {devices/lab_pin.sym} 620 400 0 1 {name=l2034 sig_type=std_logic lab=source_n_gmn_1}
C {devices/lab_pin.sym} 620 360 0 1 {name=l2035 sig_type=std_logic lab=source_p_gmn_1}
C {devices/lab_pin.sym} 580 400 0 0 {name=l1034 sig_type=std_logic lab=seg_en_0}
C {devices/lab_pin.sym} 580 360 0 0 {name=l1035 sig_type=std_logic lab=seg_en_0_b}
C {devices/lab_pin.sym} 580 380 0 0 {name=l124 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 620 380 0 1 {name=l125 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 600 350 0 1 {name=l126 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 600 410 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 700 380 0 0 {name=xgn19}
C {devices/lab_pin.sym} 720 400 0 1 {name=l2036 sig_type=std_logic lab=source_n_gmn_2}
C {devices/lab_pin.sym} 720 360 0 1 {name=l2037 sig_type=std_logic lab=source_p_gmn_2}
C {devices/lab_pin.sym} 680 400 0 0 {name=l1036 sig_type=std_logic lab=seg_en_1}
C {devices/lab_pin.sym} 680 360 0 0 {name=l1037 sig_type=std_logic lab=seg_en_1_b}
C {devices/lab_pin.sym} 680 380 0 0 {name=l128 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 720 380 0 1 {name=l129 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 700 350 0 1 {name=l130 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 700 410 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 800 380 0 0 {name=xgn20}
C {devices/lab_pin.sym} 820 400 0 1 {name=l2038 sig_type=std_logic lab=source_n_gmn_2}
C {devices/lab_pin.sym} 820 360 0 1 {name=l2039 sig_type=std_logic lab=source_p_gmn_2}
C {devices/lab_pin.sym} 780 400 0 0 {name=l1038 sig_type=std_logic lab=seg_en_1}
C {devices/lab_pin.sym} 780 360 0 0 {name=l1039 sig_type=std_logic lab=seg_en_1_b}
C {devices/lab_pin.sym} 780 380 0 0 {name=l132 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 820 380 0 1 {name=l133 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 800 350 0 1 {name=l134 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 800 410 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 900 380 0 0 {name=xgn21}
C {devices/lab_pin.sym} 920 400 0 1 {name=l2040 sig_type=std_logic lab=source_n_gmn_2}
C {devices/lab_pin.sym} 920 360 0 1 {name=l2041 sig_type=std_logic lab=source_p_gmn_2}
C {devices/lab_pin.sym} 880 400 0 0 {name=l1040 sig_type=std_logic lab=seg_en_1}
C {devices/lab_pin.sym} 880 360 0 0 {name=l1041 sig_type=std_logic lab=seg_en_1_b}
C {devices/lab_pin.sym} 880 380 0 0 {name=l136 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 920 380 0 1 {name=l137 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 900 350 0 1 {name=l138 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 900 410 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 1000 380 0 0 {name=xgn22}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l2042 sig_type=std_logic lab=source_n_gmn_2}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l2043 sig_type=std_logic lab=source_p_gmn_2}
C {devices/lab_pin.sym} 980 400 0 0 {name=l1042 sig_type=std_logic lab=seg_en_1}
C {devices/lab_pin.sym} 980 360 0 0 {name=l1043 sig_type=std_logic lab=seg_en_1_b}
C {devices/lab_pin.sym} 980 380 0 0 {name=l140 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1020 380 0 1 {name=l141 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l142 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 1000 410 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 0 520 0 0 {name=xgn23}
C {devices/lab_pin.sym} 20 540 0 1 {name=l2044 sig_type=std_logic lab=source_n_gmn_2}
C {devices/lab_pin.sym} 20 500 0 1 {name=l2045 sig_type=std_logic lab=source_p_gmn_2}
C {devices/lab_pin.sym} -20 540 0 0 {name=l1044 sig_type=std_logic lab=seg_en_1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l1045 sig_type=std_logic lab=seg_en_1_b}
C {devices/lab_pin.sym} -20 520 0 0 {name=l144 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 20 520 0 1 {name=l145 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 0 490 0 1 {name=l146 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 0 550 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 100 520 0 0 {name=xgn24}
C {devices/lab_pin.sym} 120 540 0 1 {name=l2046 sig_type=std_logic lab=source_n_gmn_2}
C {devices/lab_pin.sym} 120 500 0 1 {name=l2047 sig_type=std_logic lab=source_p_gmn_2}
C {devices/lab_pin.sym} 80 540 0 0 {name=l1046 sig_type=std_logic lab=seg_en_1}
C {devices/lab_pin.sym} 80 500 0 0 {name=l1047 sig_type=std_logic lab=seg_en_1_b}
C {devices/lab_pin.sym} 80 520 0 0 {name=l148 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 120 520 0 1 {name=l149 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 100 490 0 1 {name=l150 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 100 550 0 1 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1160 240 0 0 {name=Rbn
W=0.69
L=136
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 210 0 1 {name=l152 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1160 270 0 1 {name=l153 sig_type=std_logic lab=gate_n_fb}
C {devices/lab_pin.sym} 1140 240 0 0 {name=l154 sig_type=std_logic lab=vss}
T {Rbn, 65 kohm at tt: 0.5 us with C_gn and the gates at ff_cold} 1220 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 420 0 0 {name=Clag model=cap_mim_m3_1 W=17.3 L=17.3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1160 390 0 1 {name=l155 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1160 450 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 500 0 0 {name=Clag3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 470 0 1 {name=l3157 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1160 530 0 1 {name=l3158 sig_type=std_logic lab=vss}
T {C_lag, 1.35 pF in two units of 17.3 um and one of 8.5 um: lags the n path towards
Am's output pole on the p path. The third unit covers part of the doubled gmp gates on
am_out. More holds the phase row at ss_hot better but raises the TIAs' noise gain,
because the running mixer switches C_lag's charge; 1.35 pF keeps both rows at ss_hot} 1220 390 0 0 0.3 0.3 {}
T {gmp, 4 units: their gates set most of the Am output pole.
xgp1 and xgp2 always on, xgp3 on seg_en_0, xgp4 on seg_en_1} 0 560 0 0 0.3 0.3 {}
C {lnta_unit_sw.sym} 0 660 0 0 {name=xgp1}
C {devices/lab_pin.sym} 20 680 0 1 {name=l2048 sig_type=std_logic lab=source_n_gmp_0}
C {devices/lab_pin.sym} 20 640 0 1 {name=l2049 sig_type=std_logic lab=source_p_gmp_0}
C {devices/lab_pin.sym} -20 680 0 0 {name=l1048 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 640 0 0 {name=l1049 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 660 0 0 {name=l157 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 20 660 0 1 {name=l158 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 0 630 0 1 {name=l159 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 0 690 0 1 {name=l160 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 100 660 0 0 {name=xgp2}
C {devices/lab_pin.sym} 120 680 0 1 {name=l2050 sig_type=std_logic lab=source_n_gmp_0}
C {devices/lab_pin.sym} 120 640 0 1 {name=l2051 sig_type=std_logic lab=source_p_gmp_0}
C {devices/lab_pin.sym} 80 680 0 0 {name=l1050 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 640 0 0 {name=l1051 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 660 0 0 {name=l161 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 120 660 0 1 {name=l162 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 100 630 0 1 {name=l163 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 100 690 0 1 {name=l164 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 200 660 0 0 {name=xgp3}
C {devices/lab_pin.sym} 220 680 0 1 {name=l2052 sig_type=std_logic lab=source_n_gmp_1}
C {devices/lab_pin.sym} 220 640 0 1 {name=l2053 sig_type=std_logic lab=source_p_gmp_1}
C {devices/lab_pin.sym} 180 680 0 0 {name=l1052 sig_type=std_logic lab=seg_en_0}
C {devices/lab_pin.sym} 180 640 0 0 {name=l1053 sig_type=std_logic lab=seg_en_0_b}
C {devices/lab_pin.sym} 180 660 0 0 {name=l165 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 220 660 0 1 {name=l166 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 200 630 0 1 {name=l167 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 200 690 0 1 {name=l168 sig_type=std_logic lab=vss}
C {lnta_unit_sw.sym} 300 660 0 0 {name=xgp4}
C {devices/lab_pin.sym} 320 680 0 1 {name=l2054 sig_type=std_logic lab=source_n_gmp_2}
C {devices/lab_pin.sym} 320 640 0 1 {name=l2055 sig_type=std_logic lab=source_p_gmp_2}
C {devices/lab_pin.sym} 280 680 0 0 {name=l1054 sig_type=std_logic lab=seg_en_1}
C {devices/lab_pin.sym} 280 640 0 0 {name=l1055 sig_type=std_logic lab=seg_en_1_b}
C {devices/lab_pin.sym} 280 660 0 0 {name=l169 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 320 660 0 1 {name=l170 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 300 630 0 1 {name=l171 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 300 690 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 660 0 0 {name=Rbp
W=0.69
L=680
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 630 0 1 {name=l173 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 460 690 0 1 {name=l174 sig_type=std_logic lab=gate_p_fb}
C {devices/lab_pin.sym} 440 660 0 0 {name=l175 sig_type=std_logic lab=vss}
T {Rbp, 320 kohm at tt: 0.5 us with C_gp at ff_cold} 520 610 0 0 0.3 0.3 {}
T {header drive of segments 1 and 2, 24/12 um: edges of 1.4 to 2.3 ns (10 to 90%)
into one segment's seven 600 um header gates and its load switches at tt, ss_cold
and ss_hot (1.3 ns or less into the 300 um headers of single-width units)} 700 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 640 0 0 {name=Minv_p0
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 760 0 0 {name=Minv_n0
L=0.15
W=12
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
C {devices/lab_pin.sym} 820 610 0 1 {name=l1057 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 640 0 1 {name=l1058 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 670 0 1 {name=l1059 sig_type=std_logic lab=seg_en_0_b}
C {devices/lab_pin.sym} 780 640 0 0 {name=l1060 sig_type=std_logic lab=seg_en_0}
C {devices/lab_pin.sym} 820 730 0 1 {name=l1061 sig_type=std_logic lab=seg_en_0_b}
C {devices/lab_pin.sym} 780 760 0 0 {name=l1062 sig_type=std_logic lab=seg_en_0}
C {devices/lab_pin.sym} 820 790 0 1 {name=l1063 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 760 0 1 {name=l1064 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 640 0 0 {name=Minv_p1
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1000 760 0 0 {name=Minv_n1
L=0.15
W=12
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
C {devices/lab_pin.sym} 1020 610 0 1 {name=l1065 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l1066 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l1067 sig_type=std_logic lab=seg_en_1_b}
C {devices/lab_pin.sym} 980 640 0 0 {name=l1068 sig_type=std_logic lab=seg_en_1}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l1069 sig_type=std_logic lab=seg_en_1_b}
C {devices/lab_pin.sym} 980 760 0 0 {name=l1070 sig_type=std_logic lab=seg_en_1}
C {devices/lab_pin.sym} 1020 790 0 1 {name=l1071 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 760 0 1 {name=l1072 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 640 0 0 {name=Mload_n0_p
L=0.15
W=80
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
C {devices/lab_pin.sym} 1320 610 0 1 {name=l2001 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 1320 640 0 1 {name=l2002 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l2003 sig_type=std_logic lab=load_n0_up}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l2004 sig_type=std_logic lab=seg_en_0}
C {sky130_fd_pr/res_high_po.sym} 1320 730 0 0 {name=Rload_n0_up
W=5.73
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l2005 sig_type=std_logic lab=load_n0_up}
C {devices/lab_pin.sym} 1320 760 0 1 {name=l2006 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1300 730 0 0 {name=l2007 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 830 0 0 {name=Rload_n0_dn
W=5.73
L=6.26
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l2008 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1320 860 0 1 {name=l2009 sig_type=std_logic lab=load_n0_dn}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l2010 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 940 0 0 {name=Mload_n0_n
L=0.15
W=32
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
C {devices/lab_pin.sym} 1320 910 0 1 {name=l2011 sig_type=std_logic lab=load_n0_dn}
C {devices/lab_pin.sym} 1320 940 0 1 {name=l2012 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 970 0 1 {name=l2013 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 940 0 0 {name=l2014 sig_type=std_logic lab=seg_en_0_b}
C {sky130_fd_pr/pfet_01v8.sym} 1520 640 0 0 {name=Mload_n1_p
L=0.15
W=80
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
C {devices/lab_pin.sym} 1540 610 0 1 {name=l2015 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 1540 640 0 1 {name=l2016 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 1540 670 0 1 {name=l2017 sig_type=std_logic lab=load_n1_up}
C {devices/lab_pin.sym} 1500 640 0 0 {name=l2018 sig_type=std_logic lab=seg_en_1}
C {sky130_fd_pr/res_high_po.sym} 1540 730 0 0 {name=Rload_n1_up
W=5.73
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1540 700 0 1 {name=l2019 sig_type=std_logic lab=load_n1_up}
C {devices/lab_pin.sym} 1540 760 0 1 {name=l2020 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l2021 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1540 830 0 0 {name=Rload_n1_dn
W=5.73
L=6.26
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1540 800 0 1 {name=l2022 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1540 860 0 1 {name=l2023 sig_type=std_logic lab=load_n1_dn}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l2024 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 940 0 0 {name=Mload_n1_n
L=0.15
W=32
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
C {devices/lab_pin.sym} 1540 910 0 1 {name=l2025 sig_type=std_logic lab=load_n1_dn}
C {devices/lab_pin.sym} 1540 940 0 1 {name=l2026 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 970 0 1 {name=l2027 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 940 0 0 {name=l2028 sig_type=std_logic lab=seg_en_1_b}
C {sky130_fd_pr/pfet_01v8.sym} 1740 640 0 0 {name=Mload_p0_p
L=0.15
W=19.2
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
C {devices/lab_pin.sym} 1760 610 0 1 {name=l2029 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 1760 640 0 1 {name=l2030 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 1760 670 0 1 {name=l2031 sig_type=std_logic lab=load_p0_up}
C {devices/lab_pin.sym} 1720 640 0 0 {name=l2032 sig_type=std_logic lab=seg_en_0}
C {sky130_fd_pr/res_high_po.sym} 1760 730 0 0 {name=Rload_p0_up
W=1.41
L=10.86
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 700 0 1 {name=l2033 sig_type=std_logic lab=load_p0_up}
C {devices/lab_pin.sym} 1760 760 0 1 {name=l2034 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1740 730 0 0 {name=l2035 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1760 830 0 0 {name=Rload_p0_dn
W=1.41
L=10.19
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 800 0 1 {name=l2036 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1760 860 0 1 {name=l2037 sig_type=std_logic lab=load_p0_dn}
C {devices/lab_pin.sym} 1740 830 0 0 {name=l2038 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1740 940 0 0 {name=Mload_p0_n
L=0.15
W=9.6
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
C {devices/lab_pin.sym} 1760 910 0 1 {name=l2039 sig_type=std_logic lab=load_p0_dn}
C {devices/lab_pin.sym} 1760 940 0 1 {name=l2040 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 970 0 1 {name=l2041 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 940 0 0 {name=l2042 sig_type=std_logic lab=seg_en_0_b}
C {sky130_fd_pr/pfet_01v8.sym} 1960 640 0 0 {name=Mload_p1_p
L=0.15
W=19.2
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
C {devices/lab_pin.sym} 1980 610 0 1 {name=l2043 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 1980 640 0 1 {name=l2044 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 1980 670 0 1 {name=l2045 sig_type=std_logic lab=load_p1_up}
C {devices/lab_pin.sym} 1940 640 0 0 {name=l2046 sig_type=std_logic lab=seg_en_1}
C {sky130_fd_pr/res_high_po.sym} 1980 730 0 0 {name=Rload_p1_up
W=1.41
L=10.86
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1980 700 0 1 {name=l2047 sig_type=std_logic lab=load_p1_up}
C {devices/lab_pin.sym} 1980 760 0 1 {name=l2048 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1960 730 0 0 {name=l2049 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1980 830 0 0 {name=Rload_p1_dn
W=1.41
L=10.19
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1980 800 0 1 {name=l2050 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1980 860 0 1 {name=l2051 sig_type=std_logic lab=load_p1_dn}
C {devices/lab_pin.sym} 1960 830 0 0 {name=l2052 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1960 940 0 0 {name=Mload_p1_n
L=0.15
W=9.6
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
C {devices/lab_pin.sym} 1980 910 0 1 {name=l2053 sig_type=std_logic lab=load_p1_dn}
C {devices/lab_pin.sym} 1980 940 0 1 {name=l2054 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 970 0 1 {name=l2055 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 940 0 0 {name=l2056 sig_type=std_logic lab=seg_en_1_b}
T {shunt loads of segments 1 and 2, on while their segment is off: each pair stands in
for the output conductance of the units that are switched off, so that the units left
on deliver the same share of their current and the steps keep their unit-count sizes.
The pairs hang from vcore like the units, and each has about half the resistance of
the pairs for single-width units. The Thevenin voltage sits at the banks' trip point,
so a pair moves no output's DC level and draws nothing in full gain} 1300 440 0 0 0.3 0.3 {}
T {gmn pairs: 6.69 and 6.26 um of 5.73 um poly, switches 80/0.15 and 32/0.15: 1.55 times
the gds of six doubled units at tt. The factor centres the steps of gain_step, with the
LO running, between ss_cold and ff_cold. The 5.73 um cell keeps the pair's current
under the kit's 0.5 mA/um at ff_cold with vcore at the full supply} 1300 1010 0 0 0.25 0.25 {}
T {gmp pairs: 10.86 and 10.19 um of 1.41 um poly, switches 19.2/0.15 and 9.6/0.15: 1.55 times
one doubled unit's gds. The switches sit at the rails, so that in full gain each output
sees the poly and a switch drain behind it, about 0.1% of Gm.
The pfet switch is twice the nfet's width to hold the Thevenin voltage} 1300 1110 0 0 0.25 0.25 {}
