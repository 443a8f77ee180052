# ochre-canceller

A wideband, inductorless, noise-cancelling low-noise transconductance amplifier
(LNTA) with its current-mode quadrature downconverter, for the NB-IoT receiver
of a SKY130 sensor-node chip. It takes 450 to 960 MHz from a 50 ohm antenna
with no SAW filter, runs from 1.7 to 1.9 V over -40 to 85 C, and hands I and Q
voltages to the baseband at a common mode of VDD/3.

The project has two receivers on one drawn LNTA core. Both are judged against
the whole specification, each in a configuration of its own.

| Receiver | For | Mixer and baseband | Configuration |
|---|---|---|---|
| `lnta_rx` (spice/lnta_rx.spice) | the lower-power receiver | 25% four-phase mixer, two TIAs | signoff/rx.toml |
| `lnta_rx_hr` (spice/lnta_rx_hr.spice) | a receiver that also rejects what reaches the mixer at 3 and 5 times the LO | 12.5% eight-phase mixer, four path TIAs and a passive recombiner | signoff/rx_hr.toml |

A shunt-feedback CMOS inverter (Am, with its feedback resistor Rf) matches the
antenna. A gmn inverter bank senses the RF node and a gmp bank senses Am's
output. Am's own noise reaches both banks with the same sign, so it leaves
them as common mode and cancels in the differential output current, while the
signal adds. A MIM capacitor on out_n (C_lag) lags the n path towards Am's
output pole on the p path, so the two outputs stay close to phase. All three
inverters are built from one unit inverter, so the cancellation and balance
ratios are unit counts. The balanced current goes through AC couplers into a
passive mixer of nfet_01v8 switches, and TIAs turn the baseband currents into
voltages. Voltage gain appears only at baseband, after the TIA input
capacitors have shunted the blockers away.

## lnta_rx

```
rf_in -|C_in|- rf --+-- Am (15 units, Rf) -- am_out -|C_gp|- gate_p - gmp bank (4 units) - out_p -|C_op|- mix_p --+
                    |                                                                                             | mixer_quad --> I --> tia --> bb_ip, bb_in
                    +-|C_gn|- gate_n - gmn bank (24 units) --------------------------------- out_n -+-|C_on|- mix_n --+            --> Q --> tia --> bb_qp, bb_qn
                                                                                           C_lag 1.2 pF          lo_0, lo_90, lo_180, lo_270
ibias (20 uA) --> bias_mirror --> TIA tail references, vcm = VDD/3
```

A 25% mixer also converts what reaches it at 3 and 5 times the LO, at -9.5
and -14 dB against the wanted tone. That folds the LNTA's noise at those
frequencies into the channel and passes blockers there, where with no SAW
filter LTE, NR and WLAN transmitters sit.

## lnta_rx_hr

```
out_p -|C_op|- mix_p --+                     +--> tia_hr (path 0)   --> v0   --+
                       | mixer_oct, 12.5%  --+--> tia_hr (path 45)  --> v45  --+--> hr_comb --> bb_ip, bb_in (I)
out_n -|C_on|- mix_n --+ lo_0 ... lo_315     +--> tia_hr (path 90)  --> v90  --+          --> bb_qp, bb_qn (Q)
                                             +--> tia_hr (path 135) --> v135 --+
ibias (20 uA) --> bias_mirror_hr --> a tail reference for each TIA, vcm = VDD/3
```

lnta_rx_hr keeps the core, its couplers and its gain-step pins, and drives an
eight-phase 12.5% mixer (mixer_oct, 16 switches of mixer_quad's size), four
path TIAs (tia_hr on tia_ota_hr, each biased from its own bias_mirror_hr
output) and a passive recombiner of res_high_po units (hr_comb), which forms
I = sqrt2 v0 + v45 - v135 and Q = sqrt2 v90 + v45 + v135. With these weights
the 3rd and 5th harmonics of the eight-phase LO cancel, and the 7th and 9th
remain. A dummy branch across the outputs of paths 0 and 90 gives every TIA
the same load. The four TIAs take half the first-stage current of lnta_rx's,
so that the power row holds.

## The drawn core

The LNTA core (Am, Rf, both banks with their self-bias resistors, and C_lag)
is drawn. Every receiver testbench simulates the core as extracted from its
layout in the same sign-off run, with the mixer, the TIAs, the recombiner and
the bias mirror as schematics.

![LNTA core layout](doc/lnta_core_layout.png)

The picture is made by `make layout_png` from the layout that
`layout/lnta_core.tcl` draws. The 15 Am units sit in the top row beside Rf.
The 24 gmn and 4 gmp units share the row below it (n6 p n6 p p n6 p n6, a
dummy at each end of each row), each unit between its footer (below, to vss)
and its header (above, to vdd), which switch it in and out with its gain
segment. Each segment's gmn units sit in pairs mirrored about the row centre
and the switched gmp units at the centre, so that every gain step keeps the
row's centroid. C_lag (two MIM units) is on the right at the out_n pin, the
two serpentines at the bottom are Rbp and Rbn, and the two inverters at the
top left drive the headers of segments 1 and 2. The four shunt loads at the
left (a resistor pair and two switches each, gmp, gmn, gmn, gmp from the left)
stand in for the switched-off units on out_n and out_p, whose buses run on to
them. vdd and vss run on metal4
straps with metal5 over them, over the Am row and over the gm row's headers
(vdd) and footers (vss), fed at both ends from metal5 spines that carry a vdd
and a vss pin on each side, with a via stack on every source strap of every
switch. The gm row's gates (gate_n, gate_p) run on metal4 buses below the
units, gate_n with metal5 over its bus, its outputs (out_n, out_p) on metal4
buses above them, the segment enables on metal3 lines under the footers and
over the headers, and Am's gates (rf) on a metal4 bus below the Am row. The
core's bounding box is 196 by 178 um.

## Results

The figures of the rows on S11, noise, transconductance, imbalance and the
blocker, and the transient rows, come from the extracted core with the mixer,
the TIAs, the bias mirror and, in lnta_rx_hr, the recombiner as schematics.
Both receivers' tables come from the same clean-clone CI run. The extracted core is Magic's netlist
with each group of parallel fingers merged into devices of the schematic's
geometry (`make merged_core`), which keeps every extracted capacitor and makes
the transients four times faster. The MIM couplers, which are not drawn,
carry their bottom plates as estimated wire loads. ngspice has no periodic
noise analysis, so the noise figure is an estimate of the clocked receiver's
noise. It adds the held-on RF path at 960 MHz, the mixer's folding from 3 to
9 LO and the TIAs' baseband noise, with the OTA's noise gain measured with the
LO running. The [datasheet](doc/datasheet.rst) gives every figure of the run
at each corner with its source, and works out by hand the one part that no
simulation here holds, the noise of the gate resistance (its value comes from
the resistance extraction).
The sign-off extraction counts capacitance only, so the drawn core's own
configuration also runs the ir_drop testbench, which extracts the core again
with its wire and contact resistance, and judges its supply drop and Gm with
two rows of the project's own (the second table below). The two model rows come from the command bench
`model` and show "model" in the From column, or "not run" in a run without
that bench. signoff's own row lines
read "on the schematic" in this configuration of kind models, while its note
names only the mixer, the TIA OTA and the bias mirror as schematic, so the
table below names the core's view from each run's own netlist.

Both configurations also hold rows of the project's own on the TIAs' inner
loops, which the results tables list once `make datasheet` runs on a
sign-off run that has them. The loops testbench breaks each OTA's
first-stage common-mode loop (xa and xb through R1 onto cmx, the loads'
gates) at its zero-volt probe Vcmx_probe and asks for 45 degrees of margin
at every corner, with the 0 dB crossing shown (tia_first_stage_cm_margin and
tia_first_stage_cm_crossing). After each start the TIA output common modes
must stay within 5 mV of their final values from 0.5 us after the release
(startup_cm_excursion, and startup_preset_cm_excursion on lnta_rx_hr).
lnta_rx_hr meets them at every corner, with 65.2 degrees at worst (ff_cold)
and a last excursion at 0.39 us (preset start, ss_hot). lnta_rx misses both
at every corner, with 32.6 to 38.8 degrees and last excursions at 0.88 to
1.13 us. Its OTA, tia_ota, has that loop without the capacitors across R1
that tia_ota_hr carries (Known limits below). The figures are from
`signoff sim` runs of each bench at the four corners, and the design notes
(section Inner loops' guards) give them all.

### lnta_rx

<!-- results table: made by make datasheet from the last signoff run; edit the generator, not the table -->
| Row | Limit | At tt | Worst | Worst at | From | Status |
|---|---|---|---|---|---|---|
| Input reflection S11, worst from 450 to 960 MHz | at most -10 dB | -14.06 | -11.49 | ff_cold | extracted core | met |
| Noise figure at 960 MHz, estimate from .noise with the I switches held on | at most 4.5 dB | 4.341 | 5.774 | ss_hot | extracted core | missed |
| Noise figure at 960 MHz, typical corner, stretch goal | at most 3.5 dB | 4.341 | 4.341 | tt | extracted core | missed (stretch) |
| Differential transconductance (ip - in)/2 per volt at the RF input pin, 960 MHz | at least 30 mS | 52.57 | 37.58 | ss_hot | extracted core | met |
| Output gain imbalance \|ip/in\| at 960 MHz, every mismatch sample | at most 2 dB | 0.1456 | 0.5752 | ss_hot sample 1 | extracted core | met |
| Output phase imbalance, deviation from 180 degrees at 960 MHz, every mismatch sample | at most 25 deg | 15.91 | 19.69 | ss_cold sample 9 | extracted core | met |
| Drop of a 900 MHz wanted tone's output current under a -20 dBm blocker at 800 MHz | at most 1 dB | 0.2935 | 0.5772 | ss_cold | extracted core | met |
| LNTA, TIA and bias power with the LO running, LO drivers excluded | at most 34 mW | 32.99 | 32.99 | tt | extracted core | met |
| Wanted-sideband conversion gain, RF pin to baseband, LO running, typical corner | at least 25 dB | 31.07 | 31.07 | tt | extracted core | met |
| Wanted-sideband conversion gain, RF pin to baseband, LO running, every corner | at least 23 dB | 31.07 | 29.48 | ss_hot | extracted core | met |
| Settling from the supply ramp with the LO running | at most 2 us | 0.9667 | 1.042 | ss_cold | extracted core | met |
| Phase margin of the Am shunt-feedback loop | at least 45 deg | 145.7 | 140.1 | ss_hot | extracted core | met |
| Phase margin of the TIA differential loop, worse of I and Q | at least 45 deg | 61.45 | 59.68 | ff_cold | extracted core | met |
| Phase margin of the TIA common-mode loop, worse of I and Q | at least 45 deg | 76.41 | 76.37 | ss_hot | extracted core | met |
| Loop gain of the Am shunt-feedback loop at 450 MHz, shown | shown | -0.4639 | -1.868 | ss_hot | extracted core | shown |
| TIA differential loop gain at 100 kHz, worse of I and Q, shown | shown | 46.54 | 44.72 | ss_hot | extracted core | shown |
| TIA common-mode loop gain at 100 kHz, worse of I and Q, shown | shown | 33 | 31.65 | ss_hot | extracted core | shown |
| In-band IIP3 at the RF input pin, behavioural model with coefficients from the same corner | at least -10 dBm | -5.047 | -5.971 | ss_hot | model | met |
| Model transconductance against the extracted transistors at 960 MHz | at most 0.5 dB | 0.01984 | 0.01984 | tt | model | met |
| Failed checks of the gain-step logic's self-checking testbench around the behavioural model | at most 0 count | 0 | 0 | tt | Icarus, with the model's Gm | met |
| Outputs of the gain-step logic still unknown after reset, in Icarus | at most 0 count | 0 | 0 | tt | Icarus, with the model's Gm | met |
| Routing and DRC violations of the gain-step logic after the stock OpenROAD flow | at most 0 count | 0 | 0 | tt | OpenROAD flow | met |
| Clock period the flow closes the gain-step logic at, 26 MHz (38.46 ns) or faster | at most 38.5 ns | 38.46 | 38.46 | tt | OpenROAD flow | met |
| Timing derate applied at both flow corners | at least 5 % | 5 | 5 | tt | OpenROAD flow | met |
| Worse of setup and hold slack of the routed gain-step logic at the slow corner, with the derate | at least 0 ns | 0.1741 | 0.1741 | tt | OpenROAD flow | met |
| Worse of setup and hold slack of the routed gain-step logic at the fast corner, with the derate | at least 0 ns | 0.1079 | 0.1079 | tt | OpenROAD flow | met |

Figures from the clean-clone CI run of commit 7af4fff (2026-12-21). The worst figure of a row with samples is the worst sample. Extracted core means the LNTA core as extracted from its layout, with the mixer, TIAs and bias mirror as schematics. Model means the Verilog-A behavioural model, fitted to block runs of the same corner.

| Row | Limit | At tt | Worst | Worst at | From | Status |
|---|---|---|---|---|---|---|
| Differential transconductance of the extracted core at 960 MHz, (ip - in)/2 per volt at the RF input pin | at least 30 mS | 52.57 | 37.05 | ss_hot | extracted core | met |
| Worse of the vdd and vss drops from the core's pins to the top of each unit's source contact stacks, DC, resistance-extracted core | at most 10 mV | 1.775 | 1.828 | ff_cold | resistance-extracted core | met |
| Differential transconductance at 960 MHz of the resistance-extracted core with the core_ac load | at least 30 mS | 45.39 | 31.09 | ss_hot | resistance-extracted core | met |

Rows of signoff/lnta_core.toml, from the clean-clone CI run of commit 7af4fff (2026-12-21). The ir_drop rows are the project's own and run on the core as Magic's resistance extraction gives it, with the core_ac load.

| Figure | Unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Unit inverter gm at its trip point | mS | 2.925 | 2.21 | 2.144 | 4.018 |
| Unit inverter current | mA | 0.2992 | 0.1245 | 0.1922 | 0.4615 |
| Unit inverter input capacitance, output at AC ground | fF | 26.11 | 24.02 | 25.25 | 26.71 |
| Transconductance at 450 MHz | mS | 52.92 | 42.25 | 39.5 | 67.71 |
| Output noise from the 50 ohm source at 960 MHz | % | 51.42 | 53.87 | 40.7 | 61.3 |
| Residual Am noise at 960 MHz | % | 4.314 | 5.3 | 7.866 | 1.923 |
| Rf noise at 960 MHz | % | 11.76 | 9.575 | 10.95 | 11.75 |
| gmn bank noise at 960 MHz | % | 25.35 | 24.22 | 30.93 | 19.69 |
| gmp bank noise at 960 MHz | % | 5.99 | 5.627 | 7.483 | 4.675 |
| Mixer switch noise at 960 MHz | % | 0.7602 | 1.093 | 1.613 | 0.3725 |
| Am loop 0 dB crossing | MHz | 315.8 | 216 | 146.1 | 680.7 |
| gmn bank self-bias loop phase margin | deg | 91.28 | 86.46 | 88.7 | 93.57 |
| gmp bank self-bias loop phase margin | deg | 76.75 | 63.42 | 69.05 | 83.86 |
| Wanted 900 MHz current at -40 dBm, alone | uA | 158.5 | 131.2 | 126.9 | 192 |
| Settling after the supply ramp | us | 0.9667 | 1.02 | 0.9521 | 0.8438 |
| Settling from the TIA nodes preset to vdd | us | 0.8615 | 1.042 | 0.9646 | 0.8542 |

Figures from the clean-clone CI run of commit 7af4fff (2026-12-21) on the extracted core, and the unit's from make unit_table on the schematic. Noise shares are parts of the held-on RF path's output noise power at 960 MHz.
<!-- end of results table -->

### lnta_rx_hr

signoff/rx_hr.toml judges the same rows of the specification on this
receiver, in its own locked limits, and rows of the project's own on the
harmonic rejection: hr3 and hr5 from 3 LO and 5 LO tones that ride in the
ramp start and land in the wanted sideband at 2 and 3 MHz, and the
recombiner's weights from an .ac of the four path TIAs and hr_comb with their
real loads, whose gain error and HR3 and HR5 (with the ideal eight-phase
commutation) are judged at every corner and over 20 mismatch samples, and
on the path TIAs' coupled common modes and inner loops (above). Its
noise row is estimated as lnta_rx's is, with the folding from 3 and 5 LO
scaled by the measured rejection.

<!-- results table of lnta_rx_hr: made by make datasheet from the last signoff run; edit the generator, not the table -->
| Row | Limit | At tt | Worst | Worst at | From | Status |
|---|---|---|---|---|---|---|
| Input reflection S11, worst from 450 to 960 MHz | at most -10 dB | -14.05 | -11.48 | ff_cold | extracted core | met |
| Noise figure at 960 MHz, estimate of the clocked receiver from .noise with the path-0 switches held on | at most 4.5 dB | 3.731 | 5.002 | ss_hot | extracted core | missed |
| Noise figure at 960 MHz, typical corner, stretch goal | at most 3.5 dB | 3.731 | 3.731 | tt | extracted core | missed (stretch) |
| Differential transconductance (ip - in)/2 per volt at the RF input pin, 960 MHz | at least 30 mS | 52.21 | 37.21 | ss_hot | extracted core | met |
| Output gain imbalance \|ip/in\| at 960 MHz, every mismatch sample | at most 2 dB | 0.2339 | 0.4328 | ss_hot sample 1 | extracted core | met |
| Output phase imbalance, deviation from 180 degrees at 960 MHz, every mismatch sample | at most 25 deg | 15.74 | 19.44 | ss_cold sample 7 | extracted core | met |
| Drop of a 900 MHz wanted tone's output current under a -20 dBm blocker at 800 MHz | at most 1 dB | 0.2972 | 0.5795 | ss_cold | extracted core | met |
| LNTA, TIA and bias power with the LO running, LO drivers excluded | at most 34 mW | 33.4 | 33.4 | tt | extracted core | met |
| Wanted-sideband conversion gain, RF pin to baseband, LO running, typical corner | at least 25 dB | 30.47 | 30.47 | tt | extracted core | met |
| Wanted-sideband conversion gain, RF pin to baseband, LO running, every corner | at least 23 dB | 30.47 | 28.72 | ss_hot | extracted core | met |
| Settling from the supply ramp with the LO running | at most 2 us | 0.5219 | 0.6135 | ss_hot | extracted core | met |
| Settling with the LO running from a start with the TIA nodes preset to vdd | at most 2 us | 0.5208 | 0.6333 | ss_hot | extracted core | met |
| Phase margin of the Am shunt-feedback loop | at least 45 deg | 145.7 | 140.1 | ss_hot | extracted core | met |
| Phase margin of the TIA differential loop, worst of the four path TIAs | at least 45 deg | 60.5 | 57.09 | ff_cold | extracted core | met |
| Phase margin of the TIA common-mode loop, worst of the four path TIAs | at least 45 deg | 95.61 | 88.98 | ss_cold | extracted core | met |
| Loop gain of the Am shunt-feedback loop at 450 MHz, shown | shown | -0.4723 | -1.875 | ss_hot | extracted core | shown |
| TIA differential loop gain at 100 kHz, worst of the four path TIAs, shown | shown | 33.01 | 33.01 | tt | extracted core | shown |
| TIA common-mode loop gain at 100 kHz, worst of the four path TIAs, shown | shown | 3.963 | 3.904 | ff_cold | extracted core | shown |
| In-band IIP3 at the RF input pin, behavioural model with coefficients from the same corner | at least -10 dBm | -5.76 | -8.349 | ss_hot | model | met |
| Model transconductance against the extracted transistors at 960 MHz | at most 0.5 dB | 0.008183 | 0.008183 | tt | model | met |
| Worst error of a path's gain into an output of hr_comb against its nominal share, at 100 kHz and 1 MHz | at most 0.5 % | 0.1156 | 0.1156 | tt | schematic | met |
| HR3 from the path gains of every mismatch sample with the ideal eight-phase commutation, worse of 100 kHz and 1 MHz | at least 40 dB | 47.22 | 47.11 | ss_hot sample 7 | schematic | met |
| HR5 from the path gains of every mismatch sample with the ideal eight-phase commutation, worse of 100 kHz and 1 MHz | at least 40 dB | 51.66 | 51.55 | ss_hot sample 7 | schematic | met |
| Rejection of a 3 LO tone in the wanted sideband against the wanted tone, ramp start with the LO running, each normalised by the baseband transfer at its own frequency | at least 40 dB | 60.95 | 57.32 | ss_hot | extracted core | met |
| Rejection of a 5 LO tone in the wanted sideband against the wanted tone, ramp start with the LO running, each normalised by the baseband transfer at its own frequency | at least 40 dB | 62.65 | 53.58 | ss_hot | extracted core | met |
| Phase margin of the four path TIAs' common-mode loops broken at once, worst of the patterns that hr_comb couples | at least 45 deg | 74.51 | 72.97 | ss_cold | extracted core | met |
| Loop gain at 100 kHz of the four path TIAs' common-mode loops broken at once, worst of the patterns that hr_comb couples, shown | shown | -0.9673 | -1.055 | ff_cold | extracted core | shown |
| Phase margin of the path OTAs' first-stage common-mode loops, each broken at its cmx, worst of the four path TIAs | at least 45 deg | 67.33 | 65.23 | ff_cold | extracted core | met |
| 0 dB crossing of the path OTAs' first-stage common-mode loop at the worst margin, shown | shown | 7.903 | 7.232 | ss_hot | extracted core | shown |
| Last excursion of the baseband common modes beyond 5 mV of their final values after the supply ramp | at most 0.5 us | 0.3427 | 0.3427 | tt | extracted core | met |
| Last excursion of the baseband common modes beyond 5 mV of their final values after the release from the preset | at most 0.5 us | 0.3198 | 0.3885 | ss_hot | extracted core | met |

Figures from the clean-clone CI run of commit 7af4fff (2026-12-21). The worst figure of a row with samples is the worst sample. Extracted core means the LNTA core as extracted from its layout, with the eight-phase mixer, the path TIAs, the recombiner and the bias mirror as schematics. Model means the Verilog-A behavioural model, fitted to block runs of the same corner.
<!-- end of results table of lnta_rx_hr -->

## Design choices

Cancelling Am's noise needs gmn/gmp = Rf/Rs + 1, and balancing the two
outputs needs gmn = abs(Av) gmp with abs(Av) = Rf/Rs - 1. Both can't hold at
once. The ratio sits between them, and we accept some residual Am noise for
it. C_lag corrects the phase of the signal but not of Am's own noise, which
reaches rf from am_out through Rf and so carries Am's output pole on both
paths, so the equaliser roughly doubles the residual Am noise.

| Quantity | Value | Why |
|---|---|---|
| Unit inverter | nfet_01v8_lvt 5/0.15 um, pfet_01v8_lvt 10/0.35 um, four fingers each | 2.9 mS and 0.30 mA at tt (make unit_table); four fingers keep the gate resistance small |
| Am | 15 units | input resistance 47 ohm at tt and 59 ohm at ss_hot (the model's fit); two units over the first 13 return the Gm that the units' source contacts take |
| Rf | 275 ohm (Rf/Rs = 5.5), res_high_po 5.73 um wide | abs(Av) near 5 at 960 MHz, head resistance kept small |
| gmn / gmp | 24 / 4 units (6.0) | cancellation asks 6.5, balance asks abs(Av), 4.7 to 5.1 at 960 MHz; the two units over the first cut's 22 return the gain that C_lag takes from the n path |
| Shunt loads | one a segment and bank: res_high_po pair to vdd and vss through pfet_01v8 and nfet_01v8 switches, 480 ohm (gmn) and 2.86 kohm (gmp) at 0.86 V | on only while the segment is off, 1.55 times the gds of the units switched off, which keeps the steps near their unit-count sizes with the LO running and evens the worst error between ss_cold and ff_cold |
| C_lag | cap_mim_m3_1, two units of 17.3 x 17.3 um, 1.2 pF | the running mixer switches C_lag's charge into the TIA inputs and so sets the OTA's noise gain, and each 0.4 pF more buys only 1.5 to 2 degrees of phase for about 0.1 dB of NF at tt; the phase imbalance is 13 to 20 degrees over the mismatch samples (row at most 25), and the same value serves lnta_rx_hr |
| C_in, C_gn, C_gp, C_op, C_on | 30, 15, 3, 30, 30 pF | reactance at 450 MHz and the gate and output divisions; C_gn, C_gp and the output couplers were raised for the resistance-extracted Gm |
| Mixer switches | nfet_01v8 120/0.15 um in 24 fingers | 14 ohm on at tt and 21 ohm at ss_hot (the model's fit), so that less of the n bank's current goes into C_lag |
| R_F, C_F | 742 ohm, 53 pF per side | 4 MHz baseband pole; R_F 1.5 times the first cut's lowers what R_F and the OTA add against the signal, for 3.5 dB less TIA swing headroom |
| Effective C_sh | 255 pF differential, 4.8 C_F | blockers go into C_sh rather than through C_F |
| TIA OTA first stage | 1.6 mA tail, pfet_01v8_lvt pair 6 x 960/2 um, nfet_01v8_lvt loads 20 x 56/8 um | the OTA's own noise, which the running mixer multiplies by about 4, in 1 to 90 kHz: gm for the thermal part and gate area for flicker; the loads' 0.2 V of overdrive keeps xa low enough for the output stage |
| TIA compensation | Miller 32 MIM units (59 pF) with about 560 ohm in series | 60 to 78 degrees of differential margin over the corners with the 16 times larger first-stage gm |

`make ratio_sweep` reruns the choice on the schematic at tt and ss_hot, from
the balance ratio to the cancellation ratio with C_lag off and on, and with
Rf one step each side. It writes `doc/ratio_sweep.rst`, which was last made
with C_lag at 2.4 pF and has not been rerun since C_lag went to 1.2 pF.
`make tia_levers` records what each TIA noise lever and the C_lag step cost
(`doc/tia_levers.rst`). What the chosen point
costs on the extracted core, and each sizing step from the first cut to it,
is in `doc/design_notes.rst`.

## Using it

The receiver is the SPICE subcircuit `lnta_rx` in `spice/lnta_rx.spice`.

| Pin | Direction | Description |
|---|---|---|
| rf_in | input | antenna, 50 ohm, 450 to 960 MHz, AC coupled on chip |
| lo_0, lo_90, lo_180, lo_270 | input | 25% LO phases from 0 V to the LO driver supply; lo_k is lo_0 delayed by k/360 of the LO period |
| bb_ip, bb_in, bb_qp, bb_qn | output | baseband I and Q at a common mode of VDD/3, each loaded by 2 pF in the testbenches |
| seg_en_0, seg_en_1 | input | gain segment enables from gain_control, 0 V or vdd (both at vdd for full gain) |
| ibias | input | 20 uA into the pin |
| vdd, vss | supply | 1.7 to 1.9 V |

A tone above the LO gives a Q output that leads I by 90 degrees. The drawn
core `lnta_core` has the far ends of Rf, Rbn and Rbp as ports of their own
(rf_fb, gate_n_fb, gate_p_fb), so that it holds no ideal element. `lnta_rx`
joins them to rf, gate_n and gate_p, and the loops testbench puts its
zero-volt probes between them. The leaf cells are xschem schematics in
`xschem/`, the two levels above them are hand-written SPICE in `spice/`, the
core's layout is the Magic script `layout/lnta_core.tcl`, and the testbenches
are plain ngspice decks in `benches/`. The figures that ngspice's own measures
can't give are computed by the Python package in `python/receiver_measure`,
which has its own tests.

### Gain steps

The LNTA has two reduced-gain modes. Each one switches off units of both
banks in proportion, so gmn/gmp stays at 6.0 and the cancellation and the
balance hold, while Am and Rf stay on and keep the match. Every bank unit
sits between a header and a footer (`xschem/lnta_unit_sw.sch`), and the
units are grouped in three segments: segment 0 (12 gmn and 2 gmp units) is
always on, segment 1 (6 and 1) follows seg_en_0 and segment 2 (6 and 1)
follows seg_en_1.

| gain_code | Mode | gmn / gmp units on | seg_en[1:0] |
|---|---|---|---|
| 0 | full gain | 24 / 4 | 11 |
| 1 | -2.5 dB | 18 / 3 | 01 |
| 2 | -6 dB | 12 / 2 | 00 |
| 3 | reserved, full gain | 24 / 4 | 11 |

The enables come from `gain_control` (`rtl/gain_control.sv`), a small
synthesisable SystemVerilog block on the node's 26 MHz reference clock. It
takes gain_code when load is high at a rising clock edge and changes the
enables on that edge. At reset release and at each retrim strobe it opens the
gm/T sensor with sense_en for 12 cycles, and the window's last edge takes
weak, through two synchroniser flops, into trim. The segment enables and
trim are one register, so a gain load and a trim decision each move them on
one edge, and a gain load never changes trim.
Reset selects full gain with the trim off.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | control clock, 26 MHz |
| rst_n | input | 1 | reset, active low, asserted asynchronously and released on a clock edge through a two-stage synchroniser |
| gain_code | input | 2 | 0 full gain, 1 -2.5 dB, 2 -6 dB, 3 reserved (full gain) |
| load | input | 1 | takes gain_code at the next rising edge of clk |
| retrim | input | 1 | strobe: opens a sense window at the next rising edge, or starts an open one again |
| weak | input | 1 | the sensor's decision, asynchronous (the escaped identifier `\weak` in the RTL, since weak is a SystemVerilog keyword) |
| seg_en | output | 2 | registered segment enables, to seg_en_1 and seg_en_0 of `lnta_rx` |
| sense_en | output | 1 | high for SENSE_CYCLES (12) periods from the first edge after reset release and from each strobe |
| trim | output | 1 | the trim register; the receivers on main take no trim yet |

| Register | Width | Reset | Description |
|---|---|---|---|
| reset_sync | 2 | 00 | reset synchroniser, cleared by rst_n at once, shifts in ones on clk |
| weak_sync | 2 | 00 | weak's synchroniser, cleared with the reset synchroniser's output |
| sense_en, remaining | 1, 4 | 0, 0 | the sense window and the periods left in it; a window is pending from reset |
| seg_en, trim | 2, 1 | 11, 0 | the enable register: a load takes the decoded gain_code, a window's last edge the synchronised weak |

`flow/gain_control/run` takes the block through the stock OpenROAD flow on
sky130hd at the slow and fast corners with a 5% derate. In the run of
`signoff sim signoff/rx.toml gain_flow --corner tt` on the trim logic with
the single trim output it closed at 38.46 ns with 56 cells in 699 um2 and no
violation, and the worse of setup and hold slack was 0.174 ns at the slow
corner and 0.108 ns at the fast one.

### Trim sensor

`gm_sense` (`xschem/gm_sense.sch`) decides on the gm/T of a replica of the
bank unit. Two arrays of four units, 0.1 vdd apart about the units' own trip
point, draw a current difference of gm times the step, which the comparator
weighs against copies of a PTAT current from the delta-Vbe of kit pnp
devices. weak is high while the replica is under the threshold, 7.64 uS/K a
unit at tt (doc/design_notes.rst, section gm/T sensor, has the threshold's
dependence, the error budget and the sixteen points). It draws leakage only
while sense_en is low.

| Port | Direction | Description |
|---|---|---|
| sense_en | input | logic level; high powers the sensor for one window |
| ib | input | 20 uA into the sensor, from ib_s of bias_mirror or bias_mirror_hr; it floats while sense_en is low |
| weak | output | logic level, valid within 300 ns of sense_en rising, low while sense_en is low |
| vdd, vss | | supply |

## Running it

The project needs the tools of the machine image: xschem, ngspice, OpenVAF,
Magic, Netgen, KLayout, the sky130A PDK under `PDK_ROOT`, Python 3 with its
venv module, and `signoff`, the project's sign-off tool. `make deps` installs
the pinned packages of requirements.txt into the project's own virtual
environment in `.venv/`, whose python3 comes first on the PATH of every
recipe, so a stock Debian python3 that refuses pip outside a virtual
environment serves as well. `signoff` runs every testbench at
every corner of the specification and judges each figure against its limit,
and for the drawn core it also runs DRC, LVS and the extraction. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure is on the list in `signoff/pending`.

The clean-clone run of commit 697d305 (`.ci/run` with an empty HOME and only
the system directories on PATH, on 8 cores, beside one or two other
simulations for its first minutes) took 1107 s of wall time and 112.0
CPU-minutes of user and system time, against CI's aims of 30 minutes and
200 CPU-minutes. Its verdicts were those of the run of 7af4fff, whose
figures the results tables give for the same circuits (1795 s and 179.7
CPU-minutes then). The sign-off
gives each receiver half the cores and lnta_core a quarter, so that about as
many runs as cores share the machine. No run was made on 2 cores, where a
model of the schedule gives about 100 minutes (design notes, section CI
time).

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make deps rx_tran` | the whole-circuit transient at typical, the receiver's main job: two starts with the LO running, about 6 CPU-minutes. While ngspice runs it prints the stage and the elapsed time every 30 s, then every row's figure and verdict, and writes `build/rx_tran/rx_tran_tt.png` with the supply, the core's levels and the output common modes over the ramp start, and the baseband I and Q tones of its last microsecond (`CORNER=ss_hot` for another corner). It exits non-zero only when the run gave no figures or no picture, so a missed row is printed as missed and the picture is still written |
| `make deps check` | netlists, the model and the core layout from source, the measurement tests, `signoff run` on every configuration, `make model_check` and `make model_check_hr`; `.ci/run` calls it and prints its wall and CPU time |
| `make layout` | the core layout into `build/layout/` |
| `make wiring` | the extracted wiring of am_out, out_p and out_n |
| `make ir_drop CORNER=tt` | the core's supply drop, current and Gm with Magic's resistance extraction, and each bank's gate resistance, at one corner (after `make layout netlist`) |
| `make ratio_sweep` | the gm ratio, Rf and C_lag sweep on the schematic, into `doc/ratio_sweep.rst` |
| `make tia_levers` | the TIA's baseband noise levers, from the landed TIA to the chosen one and three side points, on the schematic at tt and ss_hot, into `doc/tia_levers.rst` |
| `make clocked_blocker` | the wanted tone under a blocker 100 MHz below the LO, with the LO running, at tt and ss_hot |
| `make hr_blocker` | a -30 dBm blocker at 3 LO + 1 MHz on the channel of a -50 dBm wanted tone at LO - 1 MHz, both receivers at tt and ss_hot, into `build/hr_blocker/` |
| `make clocked_noise_gain` | the I OTA's noise gain with the LO running at 40 and 80 kHz and at 1 MHz, beside rf_noise's figure, at tt and ss_hot, into `build/clocked_noise_gain/table.txt` |
| `make unit_table` | the unit inverter at every corner, on the schematic |
| `make gm_sense_points` | the gm/T sensor at the sixteen points of the trim table, one after another, into `build/gm_sense_points/table.md` |
| `make trim_map` | both receivers untrimmed (nf, S11, Gm and the nominal imbalance) beside the sensor's reading and decision at the 28 points of the trim map, into `build/trim_map/table.md` and `table.json`, about 160 CPU-minutes and 80 minutes at two runs at a time |
| `make gm_sense_budget` | the sensor's rows with their mismatch samples, and its error budget at tt part by part, into `build/gm_sense_budget/parts/table.md` |
| `make model` | the Verilog-A model compiled by OpenVAF into `build/model/`; every simulation of `signoff/rx.toml` loads it |
| `make model_check` | the model's conversion gain against rx_tran's at every corner of the last sign-off run, within 0.5 dB |
| `make model_check_hr` | the same for lnta_rx_hr, from the last sign-off run of `signoff/rx_hr.toml` |
| `make twotone CORNER=ss_hot` | lnta_rx's two-tone run on the transistors at three levels and the model at the same corner (tt if no corner is given), and `doc/twotone.png` at tt |
| `make twotone_hr CORNER=ss_hot` | lnta_rx_hr's two-tone run on the transistors at two levels |
| `make compression CORNER=ss_hot` | the in-band 1 dB compression of the transistors (ff_cold if no corner is given) |
| `make model_diagnosis` | the RF path's own two-tone runs (LNTA alone, held on, linear switches) and the clocked mixer's load at tt, where the model's IIP3 parts from the transistors' |
| `make im3_split` | where lnta_rx's IM3 comes from at ss_hot: the mixer and TIAs behind the core's Norton currents at RF and behind the same currents at baseband, each with the switches, the TIA output stages or the common mode made linear in turn, into `build/im3_split/ss_hot/table.txt` (`IM3_SPLIT_CORNERS="ss_hot tt"` for more corners) |
| `make plots` | S11, Gm and the held-on RF path's noise figure over the band at four corners, into `doc/` |
| `make noise_density` | rf_noise at tt and ss_hot and the I output's noise density of its estimate from 1 kHz to 10 MHz, into `doc/rf_noise_density.png` |
| `make bb_noise` | the TIAs' baseband noise at 100 kHz referred to the pin, at four corners |
| `make power_split` | the power of the core, each TIA and the bias at tt, on both receivers |
| `make supply_leads` | the held-on receiver with ideal supplies and with 1 nH and 0.1 ohm in each of vdd and vss, side by side at tt and ss_hot, into `build/supply_leads/table.txt` |
| `make mixer_oct_records` | the eight-phase mixer's switch on-resistance against mixer_quad's, the bench LO's conduction slots and the commutation with exact recombination weights, at four corners, into `build/mixer_oct/` |
| `make gain_modes RUN="name of the run"` | each gain mode's S11, Gm, NF and the model's IIP3 at every corner, into `doc/gain_modes.rst` |
| `make pictures` | the core's symbol and schematics exported by xschem (needs xvfb-run) |
| `make datasheet RUN="name of the run"` | the results tables here and `doc/datasheet_figures.rst`, from the sign-off runs in `SPEC_RUN` and `CORE_RUN` (default `build/signoff/rx/spec` and `build/signoff/lnta_core/spec`), `make unit_table` and the records of `make power_split` where they exist; `doc/datasheet_figures_hr.rst` from `HR_RUN` (default `build/signoff/rx_hr/spec`) |

While working, `make rf_ac CORNER=ss_hot` runs one testbench at one
corner, and `signoff extract signoff/lnta_core.toml lnta_core` checks the
core's LVS in seconds.

## Documents

- `doc/datasheet.rst` is the datasheet for integrating the IP, both
  receivers. Its tables are `doc/datasheet_figures.rst` and
  `doc/datasheet_figures_hr.rst`, generated by `make datasheet`.
- `doc/design_review.rst` keeps the plan's review findings and what covers each.
- `doc/design_notes.rst` keeps each design failure met, with its cause and fix.
- `doc/ratio_sweep.rst` is the ratio and equaliser sweep, generated by `make ratio_sweep`.
- `doc/tia_levers.rst` is the record of what each TIA noise lever costs, generated by `make tia_levers`.
- `doc/gain_modes.rst` is the table of each gain mode's figures, generated by `make gain_modes`.

The specification was written from a master's thesis, *Receiver front ends
for NB-IoT user equipment* (section 3.2.2, Noise Cancellation, and section
4.2, Gain switching LNTA based RX).

## Known limits

The PVT trim is built in part. The gm/T sensor is a cell with its own
testbench and rows, gain_control takes its decision into a trim register,
and the TIAs have a trimmed state (a switched R_F strip and C_F part) with
trim held low in both receivers, so both receivers run untrimmed at every
point and the noise row at ss_hot stays open on both. Full twins of the gain
segments, twin groups behind switches and doubled banks on a regulated
supply were tried and missed (design notes, section PVT trim). The form that
meets the noise row keeps the banks doubled and always on, on a core supply
fed from vdd through a resistor that the trim bypasses. It is drawn and
wired into both receivers, with the sensor's decision in every testbench, on
branch supply, which main keeps in its history only. There the threshold
sits at 9.06 uS/K and the feed at 29.5 ohm, lnta_rx reads nf 4.425 dB and
lnta_rx_hr 3.985 dB at ss_hot trimmed, and the transients take the sensor's
decision from a second circuit, so that CI's CPU time stays near main's.
Rows that main meets miss there: lnta_rx_hr's start common modes at
ss_hot, which the trim edge kicks after their 0.5 us (a slewed trim edge,
also on the branch, meets them in the runs made so far), the gain steps at
ss_cold, where the shunt loads move the core supply with the gain mode, and
lnta_rx_hr's power at tt, since the feed resistor that lnta_rx's noise and
power leave is too low for it (design notes, section PVT trim, Branch
supply).

lnta_rx_hr meets every row but one at every corner, with its IIP3 row
judged on the behavioural model, while its transistors miss -10 dBm (below).
Its noise row misses at
ss_hot, where the held-on RF path and the folding from 7 and 9 LO leave
0.34 of the noise factor for the baseband and the four path TIAs and the
recombiner take 0.69 (5.0 dB). The recombination takes the 3 LO and 5 LO
folding out of the estimate, and lnta_rx_hr reads 0.5 to 0.7 dB below
lnta_rx at every corner. Each path TIA runs at half lnta_rx's first-stage
current, so that four fit the power row, which keeps 0.6 mW of margin at
tt. Three recorded attempts on the path OTAs (more pair current, a larger
pair, and a larger R_F on both) reached 4.83 dB with every row that was run
still met, and 4.47 dB only with the model's IIP3 and the common-mode
margin of two paths past their rows. The harmonic rows of the ramp start are read from one 1 us window of a
1.8 us run, where the residues of 30 to 100 uV sit near the start's floor,
so the figures near 60 dB are known to a few dB.

On lnta_rx the OTA's first-stage common-mode loop has 32.6 to 38.8 degrees
of margin, and the TIA output common modes ring after both starts with a
period near 0.3 us. They leave the 5 mV band last at 0.88 to 1.13 us after
the release, so the two rows on them miss and are in signoff/pending, while
the 10 mV settling row still holds. tia_ota has no capacitors across R1. In
a what-if of the loops run at tt, tia_ota_hr's 2 MIM units across each R1
raise the margin to 63.5 degrees for 2.7 degrees of DM margin, but the
starts' last excursion at tt only falls to 0.84 us, so the fix needs more
than that loop.

The noise row judges an estimate of the clocked receiver's noise, because
ngspice has no periodic noise analysis: the held-on RF path at 960 MHz, the
mixer's folding from 3 to 9 LO, and the TIAs' baseband noise over 1 to
90 kHz with the OTA's noise gain taken from a short transient with the LO
running at 1 MHz. It meets 4.5 dB at tt, ss_cold and ff_cold, but not at
ss_hot, where the RF path and the folding alone come within 0.1 of the
row's noise factor (5.6 dB with the baseband). That row stays pending,
and the design notes (section TIA) give the analysis and the three attempts.
The harmonic-recombination baseband of later work removes most of the
folding. The TIA's input pair is large (two devices of 11,520 um2 of gate
each), and the TIAs take 4.5 mW each, so the power row keeps less than 1 mW
of margin at tt.

The behavioural model's IIP3 reads above the transistors' two-tone runs.
Its TIA cubics are now fitted through a res_high_po strip for the running
mixer's switched-capacitor resistance, and on lnta_rx it lands within
1.5 dB of the transistors at tt and ff_cold (-5.04 against -5.91 dBm and
-2.98 against -3.6 dBm), but reads 1.7 dB high at ss_hot and 3.9 dB at
ss_cold. On lnta_rx_hr it reads 4.6 to 7.1 dB high, and the transistors
there (-10.06, -11.30 and -12.29 dBm at tt, ss_cold and ss_hot) miss the
specification's -10 dBm, which the IIP3 row judges on the model as the
specification asks. The rest of the distortion comes from the path TIAs
behind the running mixer, which no resistor network reproduced. Both are
in signoff/pending, and the datasheet's linearity table gives every corner
that was run. The in-band 1 dB compression is -15.4 dBm at ff_cold and
-17.2 dBm at ss_hot (`make compression CORNER=...`).

With wire and contact resistance, the core's Gm is 8 to 14% lower than the
capacitance-only figure that the specification's rows judge (the ir_drop
testbench, at every corner), against an aim of 5%. Most of it is the units'
own source contacts, which the kit's generator draws and which cost 6 to 11%.
The Gm rows of the resistance-extracted core (at least 30 mS) still hold at
every corner. The mixer's switches are twice the first cut's, so each LO
phase drives about 0.36 pF of gate when on.

The gain segments cost area and a little of the noise margin. Every bank unit
has a header (pfet_01v8, 300/0.15 um) and a footer (nfet_01v8_lvt,
120/0.15 um) sized for about 2% of Gm, and the headers take most of the
core's 34,908 um2, four times the core without segments. The nf row at tt has
0.16 dB left. The shunt loads that hold the steps at their nominal sizes
can't follow the units over the corners, because the poly and the units'
gds move apart. With the LO running the -6 dB step reads 0.17 dB larger
than nominal at ss_cold and 0.19 dB smaller at ff_cold, against the 0.5 dB
row. In the reduced modes the loads draw about half the current that the
units switched off would save (the core takes 12.75, 11.78 and 10.81 mA in
the three modes at tt).
