* tia: baseband TIA, tia_ota with R_F, C_F and the input shunt

* outn feeds back to inp and outp to inn, so a current into inp raises outp
* and lowers outn. tia_ota itself comes from the netlisted schematic.
* trim high divides R_F and multiplies C_F by trim_ratio, so that the
* conversion gain and the swing hold when the bypassed core feed raises the
* LNTA's Gm. At ss_hot rf_noise's running gain reads 24.19 dB at 1.45 and
* 24.94 dB at 1.3. tia_ota's own trim (its doubled output stage) stays low,
* because at ss_hot it read nf 4.62 dB and a model IIP3 of -10.1 dBm at 1.3,
* against 4.42 dB and -9.0 dBm with the strip alone (Design notes, PVT trim).
.subckt tia inp inn outp outn vcm ib trim vdd vss trim_ratio=1.45
* OTA input probes; the noise benches drive them as the OTA's input noise voltage
Vin_probe_p inp ota_p 0
Vin_probe_n inn ota_n 0
xota ota_p ota_n outp outn vcm ib vss vdd vss tia_ota

* feedback, 742 ohm and 53 pF (4.1 MHz at tt), probes at the output end
Vfb_probe_p outp fbp 0
Vfb_probe_n outn fbn 0
xrfp fbp inn vss sky130_fd_pr__res_high_po w=5.73 l=11.8
xrfn fbn inp vss sky130_fd_pr__res_high_po w=5.73 l=11.8
xcfp inn fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=29 m=29
xcfn inp fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=29 m=29

* trimmed feedback, a strip across each R_F and a part of C_F on one switch
* The switch sits at the OTA input, which carries no swing. The strip has
* R_F's width, so it tracks R_F, and is R_F/(trim_ratio - 1) less the
* switch's 14 ohm (12 at tt, 20 at ss_hot). Its length is the kit's nominal
* res_high_po at 5.73 um, 58.8 ohm of heads and 56.73 ohm/um.
xrtp fbp strip_p vss sky130_fd_pr__res_high_po w=5.73 l={(742.2/(trim_ratio - 1) - 14 - 58.8)/56.73 - 0.247}
xrtn fbn strip_n vss sky130_fd_pr__res_high_po w=5.73 l={(742.2/(trim_ratio - 1) - 14 - 58.8)/56.73 - 0.247}
xctp strip_p fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult={floor(29*(trim_ratio - 1) + 0.5)} m={floor(29*(trim_ratio - 1) + 0.5)}
xctn strip_n fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult={floor(29*(trim_ratio - 1) + 0.5)} m={floor(29*(trim_ratio - 1) + 0.5)}
* 140/0.15 um: 2% of the strip at tt, 3% at ss_hot
* the strip switches take trim through about 0.17 us, so that the trim edge
* does not kick the TIA common modes past 5 mV after the start
xrts trim trim_slow vss sky130_fd_pr__res_high_po w=0.35 l=110 mult=1 m=1
xcts vss trim_slow vss vss sky130_fd_pr__nfet_01v8 l=10 w=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xstp strip_p trim_slow inn vss sky130_fd_pr__nfet_01v8 l=0.15 w=140 nf=14 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xstn strip_n trim_slow inp vss sky130_fd_pr__nfet_01v8 l=0.15 w=140 nf=14 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* input shunt, 2 x 116 pF + 22 pF = 4.8 C_F in differential mode
* The differential part is two halves with swapped plates, so each input
* carries one bottom plate.
xcdp inp inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=32 m=32
xcdn inn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=32 m=32
xcsp inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=12 m=12
xcsn inn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=12 m=12

* estimated wire load of the bottom plates, metal3 to substrate
* Each 30 x 30 um unit gets 12.4 aF/um2 and 41 aF/um, 16.1 fF. Units are at
* the kit's 30 um limit, so the large capacitors are built with mf.
cbfp fbp vss {29*(12.4e-18*30*30 + 41e-18*2*(30+30))}
cbfn fbn vss {29*(12.4e-18*30*30 + 41e-18*2*(30+30))}
cbtp fbp vss {floor(29*(trim_ratio - 1) + 0.5)*(12.4e-18*30*30 + 41e-18*2*(30+30))}
cbtn fbn vss {floor(29*(trim_ratio - 1) + 0.5)*(12.4e-18*30*30 + 41e-18*2*(30+30))}
cbdp inn vss {32*(12.4e-18*30*30 + 41e-18*2*(30+30))}
cbdn inp vss {32*(12.4e-18*30*30 + 41e-18*2*(30+30))}
.ends tia

* tia_hr: the path TIA of the harmonic-recombination receiver, tia with R_F
* 2.23 times larger and C_F and C_sh smaller by the same factor, on
* tia_ota_hr at half tia_ota's current so that four TIAs fit the power row
* trim_ratio as in tia: banks x2 with Am 15 at ss_hot take lnta_rx_hr's
* rx_tran from 28.72 to 27.87 dB at 2 and to 28.81 dB at 1.8 (what-ifs).
* tia_ota_hr's own trim stays low, as tia_ota's does.
.subckt tia_hr inp inn outp outn vcm ib trim vdd vss trim_ratio=1.8
* OTA input probes
Vin_probe_p inp ota_p 0
Vin_probe_n inn ota_n 0
xota ota_p ota_n outp outn vcm ib vss vdd vss tia_ota_hr

* feedback, 1655 ohm and 23.8 pF (4.1 MHz at tt), probes at the output end
* A 12.5% path takes 0.244 of i_d and the recombiner passes 0.83 of it, so
* R_F goes up by 29/13 with C_F at 13 units. That keeps tia's conversion
* gain within 0.1 dB and its feedback pole. R_F keeps tia's 5.73 um width,
* which holds its mismatch near 0.2% and its head resistance small.
Vfb_probe_p outp fbp 0
Vfb_probe_n outn fbn 0
xrfp fbp inn vss sky130_fd_pr__res_high_po w=5.73 l=27.9
xrfn fbn inp vss sky130_fd_pr__res_high_po w=5.73 l=27.9
xcfp inn fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=13 m=13
xcfn inp fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=13 m=13

* trimmed feedback as in tia, the switch 64/0.15 um (27 ohm at tt, 44 at ss_hot)
xrtp fbp strip_p vss sky130_fd_pr__res_high_po w=5.73 l={(1655.6/(trim_ratio - 1) - 31 - 58.8)/56.73 - 0.247}
xrtn fbn strip_n vss sky130_fd_pr__res_high_po w=5.73 l={(1655.6/(trim_ratio - 1) - 31 - 58.8)/56.73 - 0.247}
xctp strip_p fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult={floor(13*(trim_ratio - 1) + 0.5)} m={floor(13*(trim_ratio - 1) + 0.5)}
xctn strip_n fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult={floor(13*(trim_ratio - 1) + 0.5)} m={floor(13*(trim_ratio - 1) + 0.5)}
* the strip switches take trim through about 0.17 us, so that the trim edge
* does not kick the TIA common modes past 5 mV after the start
xrts trim trim_slow vss sky130_fd_pr__res_high_po w=0.35 l=110 mult=1 m=1
xcts vss trim_slow vss vss sky130_fd_pr__nfet_01v8 l=10 w=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xstp strip_p trim_slow inn vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xstn strip_n trim_slow inp vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* input shunt, 2 x 51 pF + 11 pF = 4.8 C_F in differential mode, as in tia
xcdp inp inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=14 m=14
xcdn inn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=14 m=14
xcsp inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=6 m=6
xcsn inn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=6 m=6

* estimated wire load of the bottom plates
cbfp fbp vss {13*(12.4e-18*30*30 + 41e-18*2*(30+30))}
cbfn fbn vss {13*(12.4e-18*30*30 + 41e-18*2*(30+30))}
cbtp fbp vss {floor(13*(trim_ratio - 1) + 0.5)*(12.4e-18*30*30 + 41e-18*2*(30+30))}
cbtn fbn vss {floor(13*(trim_ratio - 1) + 0.5)*(12.4e-18*30*30 + 41e-18*2*(30+30))}
cbdp inn vss {14*(12.4e-18*30*30 + 41e-18*2*(30+30))}
cbdn inp vss {14*(12.4e-18*30*30 + 41e-18*2*(30+30))}
.ends tia_hr
