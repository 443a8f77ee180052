Design review
=============

The plan was reviewed from the specification and the plan alone, before any
circuit was drawn. Each finding below was shown with a concrete failing case.
The fixes are in the plan, and no limit of the specification was eased. The
last column names the test or run that covers each finding now. Where that run
does not exist yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Gm taken as gmn alone. The mixed-mode current (gmn + abs(Av) gmp)/2,
       less the coupler and output-division losses, fell to 21 to 26 mS at the
       slow corners with 12:2 units.
     - serious
     - Unit stated (5/10 um), Am, gmn and gmp counted in units, Gm budgeted
       with every loss at ss_hot.
     - Row ``gm`` (rf_ac) at every corner on the extracted core, and row
       ``core_gm`` (core_ac) of signoff/lnta_core.toml.
   * - 2
     - A fixed gm ratio cannot follow abs(Av) over the corners. Gain
       imbalance reached -2.2 to -3.1 dB and phase 21 to 23 degrees at ss_hot.
     - serious
     - Ratio set from the simulated abs(Av) over the corners, 1.3 dB and
       15 degrees budgeted before mismatch, Am output pole at least 3 GHz.
     - Rows ``imbalance_gain`` and ``imbalance_phase`` (rf_balance, 20
       mismatch samples, every corner). ``make ratio_sweep`` reruns the
       ratio, Rf and C_lag choice with its noise and balance cost.
   * - 3
     - The conversion gain formula picked the image, reading near zero on a
       working receiver and twice the channel gain when fixed by sign alone.
     - serious
     - LO phase delays stated, gain defined as abs(V_I - j V_Q)/(2 abs(v_rf)).
     - Tests on an upper tone, a lower tone and an inverted Q
       (tests/test_figures.py). Rows ``conversion_gain_typical`` and
       ``conversion_gain``.
   * - 4
     - Unit counts did not fit the measured unit. A 10/20 um unit gave Am
       52 mS, Rin 26 to 42 ohm and S11 -8.4 dB at ff_cold.
     - serious
     - lnta_unit sized explicitly, counts derived from it.
     - Row ``s11``. The unit bench gives the unit's gm, current and input
       capacitance at each corner (``make unit_table``), tabulated in
       doc/design_notes.rst and the README.
   * - 5
     - The S11 budget left out C_in's reactance and plate and the rise of Rin
       at ss_hot. With 1.5 pF on the RF node S11 was -9.3 to -10.4 dB there.
     - serious
     - Rin centred near 43 ohm at tt, RF node at most 1.2 pF, plate at rf_in
       at most 0.2 pF, C_in 30 pF.
     - Row ``s11`` at every corner.
   * - 6
     - The NF estimate ignored the 358 K circuit against a 290 K source at
       ss_hot, the complex cancellation ratio and the divider losses.
     - serious
     - NF budgeted at ss_hot with these terms.
     - Row ``nf`` at every corner, with the source resistor at 290 K, checked
       from its own noise. rf_noise prints each block's share of the output
       noise (residual Am noise among them), shown in the README.
   * - 7
     - An IIP3 of -10 dBm needs about 0.45 V per side of TIA swing below the
       VDD/3 common mode, which a class-A output cannot give.
     - serious
     - R_F about 500 ohm, class-AB outputs, swing budget at ff_cold.
     - Row ``iip3`` (model testbench, every corner). The in-band compression
       of the transistors at ff_cold (``make compression``, extracted core,
       recorded in the design notes under Linearity records) gives an input
       P1dB of -12.6 dBm, with each TIA output 0.14 V from vss and 0.37 V
       from vdd at that point. ``make twotone`` gives -4.4 dBm of IIP3 at tt
       on the same netlist, against -3.1 dBm from the model at tt.
   * - 8
     - With inputs and outputs at vdd the TIA input pair is off and nothing
       pulls the outputs down. A start from 0 V never tries that state.
     - serious
     - CMFB pulls down with the pair off, pair n-well tied to its source,
       rx_tran adds a start with the TIA nodes preset to vdd.
     - Row ``startup`` (worse of the two starts of rx_tran) at every corner.
   * - 9
     - Signed dB figures pass a lone max silently, so -2.75 dB of imbalance
       would pass a 2 dB row.
     - serious
     - Every figure under a lone max is printed as a magnitude.
     - Tests of the imbalance and drop functions with negative inputs
       (tests/test_figures.py, tests/test_benches.py).
   * - 10
     - The plan's bench times summed to 73 to 92 CPU-minutes, over the CI
       aim on 2 cores.
     - serious
     - rx_tran at most 3.2 us, mismatch in a single-point bench, faults aimed
       at short benches.
     - The CI wall time, printed by .ci/run.
   * - 11
     - A downconverted blocker at 100 MHz offset went through C_F into the
       OTA output, because C_F was larger than C_sh.
     - minor
     - Effective differential shunt at least 3 C_F.
     - ``make clocked_blocker``, a record in doc/design_notes.rst (no row).
   * - 12
     - The gmp bank self-bias loop had 23 to 33 degrees of margin.
     - minor
     - Gate pole dominates (Rb times the gate capacitance at least 0.5 us).
     - Both bank loop margins printed by the loops bench.
   * - 13
     - 10 pF output couplers lost about 0.5 dB on the n side.
     - minor
     - C_op and C_on judged against the bank output impedance.
     - Rows ``gm`` and ``imbalance_gain``.
   * - 14
     - A core bench without couplers and the held-on load read 0.3 to 1.0 dB
       high.
     - minor
     - core_ac carries the same load as rf_ac.
     - Row ``core_gm`` (signoff/lnta_core.toml).
   * - 15
     - The noise output was not named, and a TIA output node would count OTA
       noise as LNTA noise.
     - minor
     - i_d read through the mixer-input ammeters into current-controlled
       sources on a node of their own.
     - Row ``nf``.
   * - 16
     - A narrow 300 ohm res_high_po is dominated by its head resistance.
     - minor
     - Rf at least 2.85 um wide.
     - Row ``s11``.

Two more concerns were worked through and found not to be faults. Am's loop
crosses 0 dB near the C_in corner with 130 to 147 degrees of margin, so its
phase-margin row is defined at every corner. Adjacent 25% LO phases never
conduct together, because the switches turn on only above about 70% of vlo.

Second round
------------

The plan was revised after the first cut (the equaliser C_lag, the feedback
ports of the drawn core, the am_out wiring budget, the core floorplan and the
structure of the behavioural model) and read again from the specification,
the revised plan and the landed design, by hand calculation. R1 and R2 are
cases that were raised separately on the plan. Each fix is in the plan, and no
limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A TIA that latches at vdd passes the start-up row. Its settling time,
       taken against its own final value, reads near 0 us, and the
       conversion gain and power come only from the first start.
     - serious
     - Both starts are measured against the first start's final values.
       Each TIA output common mode must end within 30 mV of vcm, the lower
       conversion gain of the two starts is printed, and a start that never
       settles reads the whole span.
     - Row ``startup`` and both conversion-gain rows (rx_tran). Measurement
       tests with a start latched at vdd and a start that never arrives.
   * - R2
     - S11, noise figure and imbalance were judged on the schematic only.
       120 fF more on am_out than estimated puts the phase imbalance at
       ss_hot past 25 degrees while core_gm still passes.
     - serious
     - lnta_core has its layout in signoff/rx.toml, so every receiver bench
       simulates the core extracted in the same run.
     - Rows ``s11``, ``nf``, ``gm``, ``imbalance_gain``, ``imbalance_phase``
       and ``blocker_drop`` on the extracted core, and the am_out, out_p and
       out_n wiring printed by ``make wiring``.
   * - R3
     - rf_noise finds no Am device on the extracted core, because the
       extracted netlist is flat and renumbers its devices, so the nf row
       can't run. The unit bench's device reads fail the same way.
     - serious
     - Noise sources are grouped by each device's nets, read from the run's
       own netlist. The unit bench runs on the schematic.
     - Row ``nf`` on the extracted core, and a measurement test on a
       renumbered flat netlist.
   * - R4
     - A held-on model drives its TIA 6.9 dB too hard, because a 25% mixer
       gives each channel only 0.45 of i_d.
     - serious
     - Each TIA model gets 0.45 i_d with Q in quadrature, and the model's
       conversion gain is checked against rx_tran.
     - Row ``iip3`` of the command bench ``model``, and the check of the
       model's conversion gain against rx_tran at the same corner
       (``make model_check``, part of ``make check``).
   * - R5
     - A model fitted to the core's own .ac and compared with that same run
       agrees whatever it holds.
     - serious
     - The LNTA is fitted into short circuits, and the assembled model is
       compared with a held-on .ac of the whole receiver.
     - Row ``model_gm_agreement`` of the command bench ``model``, and the
       test with a mixer resistance twice too large (tests/test_model.py).
   * - R6
     - The noise figure margin at ss_hot is thinner than budgeted. C_lag
       adds about 0.17 dB, and the gate resistance of a single 5 um finger,
       which neither the models nor a capacitance-only extraction hold, about
       0.14 dB more.
     - minor
     - Unit devices in four fingers, each bank's gate resistance below
       1 ohm, and the hand estimate of what is not simulated recorded.
     - Row ``nf``. The estimate is in doc/design_notes.rst.
   * - R7
     - C_lag and the am_out wiring take Gm under the plan's 36 mS budget at
       ss_hot, though the 30 mS row holds.
     - minor
     - A 22nd gmn unit with C_lag.
     - Row ``gm`` and ``make ratio_sweep``.
   * - R8
     - The CI time was understated. With the extraction, the layout checks
       and the faults it is about 68 CPU-minutes.
     - minor
     - Critical path is rx_tran at its slowest corner, so the wall time on
       8 cores stays under 30 minutes.
     - The CI wall time, printed by .ci/run.

Two points of the revision were checked and hold. C_lag's lag per picofarad
at the corners of the schematic what-if implies a 17 to 35 ohm load at out_n,
which matches the switch resistance, and signoff writes the extracted netlist
in the schematic's port order, so the new ports can't be miswired.

Third round
-----------

The drawn core, the model and the datasheet were read as an integrator
would, with runs of the review's own: a resistance extraction of the built
layout, the OTA's noise gain with the LO running and a transistor two-tone.
The plan was then revised (supply network, noise estimate, baseband budget,
gain steps) and read again from the specification and the plan alone. R9
and R11 concern the supply network, and R10, R12 and R13 the noise estimate
with the LO running, and R14 and R15 the gain steps. All seven are covered
below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R9
     - The core's rails were 0.36 um of metal2, fed from one end through one
       via2 cut. A resistance extraction drew 8.5 mA against 13.0 mA and
       Gm fell to 30.1 mS at tt and 21.8 mS at ss_hot. The gm row's rail
       carried 12.9 mA at ff_cold against the kit's 1.0 mA for that width.
     - serious
     - Metal4 straps over both rows, fed from both ends and from a pin on
       each side through metal5 spines, via stacks at every unit, cut counts
       and widths from the kit's current limits with 20% to spare.
     - Rows ``ir_drop`` (at most 10 mV) and ``rc_gm`` (at least 30 mS) of
       the ir_drop testbench in signoff/lnta_core.toml at every corner, and
       the current table of *Design notes* (section Drawn core).
   * - R10
     - The noise row counted no baseband noise. Held on, the TIAs added 3.1
       to 4.0 dB at 100 kHz, and with the LO running the OTA's noise gain was
       2.64 against 1.48 at 1 MHz (tt).
     - serious
     - The row's figure is F = F_rf + F_fold + F_bb. F_bb scales the I OTA's
       held-on noise by the noise gain that a short transient with the LO
       running measures at 1 MHz, and the TIA was redesigned for it (16 times
       the first-stage current, large-area pair and loads, R_F 742 ohm), with
       C_lag halved to lower the running noise gain.
     - Row ``nf`` (rf_noise, every corner, extracted core), which prints each
       part; the record ``make clocked_noise_gain`` (the running noise gain at
       two in-channel frequencies beside the estimate's); the record
       ``make tia_levers`` (what each lever cost).
   * - R11
     - A 10 mV limit at each device's source can't be met, because the
       units' own licon cuts (585 ohm a cut on p+, 185 ohm on n+) drop 14 to
       19 mV on a middle source stripe at ff_cold and take 3 to 4% of each
       device's gm.
     - serious
     - The 10 mV is held to the top of each source stripe's contact stack,
       and the contacts' drop and their share of the Gm loss are printed
       apart. The sign-off extraction stays capacitance only.
     - The ir_drop testbench (figures ``vdd_contact_drop_mv``,
       ``vss_contact_drop_mv``, ``gm_no_contacts_ms``,
       ``contact_gm_loss_pct``), tabulated in the datasheet.
   * - R12
     - A 10 to 90 kHz band leaves out the innermost NB-IoT subcarriers at
       7.5 kHz, where flicker noise is highest. A TIA that just meets the
       budget there read 4.53 dB over 1 to 90 kHz and 4.71 dB on the inner
       subcarriers.
     - serious
     - F_bb is averaged over 1 to 90 kHz, and the 1 to 15 kHz figure is
       printed beside it. The OTA's pair and loads have 11,520 and 8,960 um2
       of gate a device for flicker.
     - Row ``nf`` (figure ``f_bb`` in nf_db) and the printed ``f_bb_inner``
       of rf_noise at every corner.
   * - R13
     - F = F_rf + F_bb left out the 25% mixer's folding from 3 and 5 LO,
       0.40 to 0.47 dB on the drawn receiver, so ss_hot read 4.55 dB before
       any TIA noise.
     - serious
     - F_fold from held-on .noise of i_d at 3, 5, 7 and 9 LO, weighted 1/9,
       1/25, 1/49 and 1/81. At ss_hot F_rf + F_fold still reads 2.73 against
       the row's 2.82, which leaves no room for any TIA, so the nf row stays
       pending at ss_hot (*Design notes*, section TIA). The
       harmonic-recombination baseband of later work removes most of F_fold.
     - Row ``nf`` (figures ``f_fold_3`` to ``f_fold_9`` of rf_noise) at
       every corner, and the pending row of the nf row at ss_hot.
   * - R14
     - A -3 dB code of 17 gmn and 3 gmp units leaves the full-gain ratio of
       6.0, and moves the gain imbalance by about 0.5 dB. No unit count
       gives exactly -3 dB at a fixed ratio, because gmp would need
       N/sqrt2 units.
     - minor
     - Steps of -2.5 dB (18 and 3 units) and -6 dB (12 and 2), both at the
       full-gain ratio, with segments of 12 and 2, 6 and 1, and 6 and 1
       units.
     - The project's rows ``gain_step_size`` and ``gain_step_settle`` of the
       gain_step testbench (the whole receiver with the LO running and
       gain_control in Icarus) at every corner, and the mode table of
       ``make gain_modes`` (S11, Gm, NF and the model's IIP3 in each mode).
   * - R15
     - A 26 MHz control clock (38.46 ns) fails a flow-period row of 38.4 ns.
     - minor
     - The row allows 38.5 ns, and the flow's SDC sets 38.46 ns.
     - Row ``gain_flow_period`` of the gain_flow testbench, with the slack
       rows ``gain_flow_slack_slow`` and ``gain_flow_slack_fast``.

Fourth round
------------

The harmonic-recombination receiver was planned after the supply network had
landed. The plan's section on it was read from the specification, the plan
and the landed netlists, with hand calculations and three short runs (the
landed TIA's output impedance, and 150 ns transients of lnta_rx and of a
mock-up of the eight-phase receiver). R16 to R23 came out of it. R22 and R23
also concern lnta_rx.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R16
     - Summing amplifiers add more noise than the whole baseband budget. A
       summer that keeps the output swing attenuates by 0.354 a unit weight,
       so its resistors and OTA compete with R_F directly. At ss_hot a
       tia_ota summer alone would add 0.97 to F and the row would read
       5.9 dB before any TIA noise.
     - serious
     - A passive recombiner of res_high_po units (hr_comb, 17 : 12), whose
       resistors are counted in F_bb, with R_F about 2.2 times the
       four-phase TIA's for the conversion gain (tia_hr, 1655 ohm).
     - Row ``nf`` of signoff/rx_hr.toml (rf_noise, every part printed), and
       the record hr_noise of one path with the recombiner at tt and ss_hot
       (*Design notes*, section Recombiner).
   * - R17
     - Six OTAs or four quiet TIAs do not fit the power row. Six tia_ota
       draw 34.96 mW, and four TIAs at the noise that F_bb of 0.28 asks for
       draw 36.7 mW. bias_mirror has two outputs for four TIAs.
     - serious
     - Four TIAs of at most 2.45 mW each on tia_ota_hr, at half tia_ota's
       first-stage current, and bias_mirror_hr with an output for each TIA.
       The nf row at ss_hot is closed as far as the power allows.
     - Row ``power`` of signoff/rx_hr.toml (rx_tran at tt), and the record
       power_split of lnta_rx_hr (each block at the held-on operating point).
   * - R18
     - Unequal loads on the TIAs break the weights. Paths 0 and 90 drive one
       sqrt2 branch and paths 45 and 135 two unit branches, so the TIAs'
       closed-loop output resistance enters the weights, an error of about
       2.5% and HR3 near 40 dB with no room for mismatch.
     - serious
     - A differential dummy branch of 3.43 R_unit across the outputs of
       paths 0 and 90, so that every TIA sees the same load.
     - Row ``hr_weights_error`` of signoff/rx_hr.toml (each path's gain into
       each output within 0.5% of its share, at 100 kHz and 1 MHz, every
       corner).
   * - R19
     - CI overruns. The eight-phase receiver simulates about five times
       slower per nanosecond than lnta_rx, so a 3.2 us ramp start and a
       2.3 us preset start would take about 39 minutes at tt.
     - serious
     - The preset start is a bench of its own (rx_preset) that runs beside
       the ramp start, and the 3 LO and 5 LO tones ride in the ramp run. The
       LO phases are raised-cosine sources without breakpoints and the
       transients load KLU, which halved their time (*Design notes*, section
       Second top level). The transients step on uniform grids that the
       truncation error does not cut, the starts end as soon as their
       windows allow, and the sign-off runs about as many runs as cores.
     - The wall and CPU times that .ci/run prints: 1567 s and 153
       CPU-minutes for the clean-clone run of e2d6114 on 8 cores, within
       the 30 minutes and 200 CPU-minutes that CI aims at (*Design notes*,
       section CI time).
   * - R20
     - The plan's HR3 sensitivity was 8 dB optimistic. A 12.5% pulse keeps
       0.80 of its fundamental at the 3rd harmonic, so an error e on a
       weight gives HR3 near 20 log10(2.5/e), 48 dB at 1%.
     - minor
     - Formulas restated, 17 : 12, and each path's gain within about 0.7%
       (one sigma) for 40 dB in every sample.
     - Rows ``hr3_weights`` and ``hr5_weights`` of signoff/rx_hr.toml (20
       mismatch samples at every corner), and rows ``hr3`` and ``hr5`` (the
       ramp start's own tones).
   * - R21
     - F_fold on lnta_rx left out 7 and 9 LO, which a 25% LO also has, at
       1/49 and 1/81, about 0.024 at ss_hot.
     - minor
     - Added to F_fold on both receivers.
     - Row ``nf`` of both configurations (figures ``f_fold_7`` and
       ``f_fold_9`` of rf_noise).
   * - R22
     - Phase imbalance regressed from 4.3 to 8.3 degrees to 9.8 to 13.2
       degrees over the samples when the switches went from 60 to 120 um,
       because C_lag's pole forms with the mixer's input resistance, which
       the wider switches halved.
     - minor
     - C_lag was swept on the extracted core from 1.2 to 2.4 pF and kept at
       1.2 pF for both receivers, because each 0.4 pF buys 1.5 to 2 degrees
       for about 0.1 dB of NF at tt, where the nf row has 0.16 dB left.
     - Rows ``imbalance_phase`` of both configurations (20 samples, every
       corner), and the C_lag sweep in *Design notes* (section TIA,
       Phase imbalance after the 120 um switches).
   * - R23
     - The OTA's noise gain with the LO running rose from 2.64 to 3.24 at
       1 MHz (tt) with the wider switches, because each mix node's switched
       capacitance sets the impedance that each OTA input sees through the
       running mixer. An eight-phase mixer puts eight switches on each node.
     - serious
     - The running noise gain is measured on each receiver, and F_bb takes
       it from the same bench.
     - The record ``make clocked_noise_gain`` (lnta_rx) beside rf_noise's
       figure, and the running noise gain of every path in rf_noise of
       lnta_rx_hr. Its own record (``make hr_noise_gain``), run at tt and
       ss_hot on the final path TIAs, reads the four paths' root sum of
       squares 11 to 16% under rf_noise's and F_bb 0.326 and 0.604 against
       rf_noise's 0.399 and 0.692, so the estimate errs high (*Design
       notes*, section Second top level, Noise estimate).

Fifth round
-----------

The PVT trim was planned once every row but the noise row at ss_hot had
landed on lnta_rx. One reader took the plan's trim from the specification,
the plan and the landed netlists, by hand calculation, and a second reader
took the revised trim with the work order (R42 to R49). R24 to R32, R36 and
R41 come from that round and from the plan's own what-ifs. The trim groups of
the core are not landed, and neither is the sensor in the receivers (design
notes, section PVT trim), so the rows that judge the trimmed state are not
covered yet, and this table says so.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R24
     - A sensor of the replica's current misses the hot points, where the
       noise follows T/gm while heat raises the current, and it trims
       ss_cold, which meets untrimmed.
     - serious
     - gm_sense decides on gm/T: two replica arrays 0.1 vdd apart against a
       PTAT current from kit pnp devices.
     - Rows gm_sense_typical, gm_sense_hot and gm_sense_hot_low, and
       ``make gm_sense_points`` at the sixteen points, and ``make trim_map``
       with both receivers untrimmed at 28 points.
   * - R25
     - Doubled banks overdrive the baseband: about 5 dB more conversion
       gain, and the transistors' IIP3 under the row.
     - serious
     - R_F steps down with Gm (switched strip at the virtual-ground end,
       trim_ratio 1.7 on tia and 1.8 on tia_hr) and the output stages step
       up.
     - The TIAs' trimmed state with trim held low in the receivers; the
       trimmed two-tone records are not run, because the trim groups are
       not landed.
   * - R26
     - Trim units unbalance the outputs (1.35 dB and 24 to 25 degrees in the
       what-ifs).
     - serious
     - A switched part of C_lag; Am trim only with an Rf strip that holds
       gm_Am Rf.
     - What-ifs in the design notes (section PVT trim, Choice of the form):
       0.45 pF holds 23.0 degrees at ss_hot sample 9. Not covered by a row
       yet.
   * - R27
     - Twin loads that follow the inverse of their units' enable conduct with
       trim low, 2.2 mA at tt.
     - serious
     - gain_control registered trim_load as trim and not seg_en while the
       twin groups were planned. With the twins not landed, gain_control has
       no trim loads, and its trim output alone is registered.
     - Row gain_logic_bench (trim moves only on a window's last edge) and
       the fault trim_unsynchronised.
   * - R28
     - Off trim units load rf, and S11 at ff_cold falls to about -10.3 dB.
     - serious
     - The off state counted in the rf node's budget; C_gn's plate on gate_n.
     - Measured on the drawn twins: -10.63 dB at ff_cold untrimmed and
       -9.81 dB at ss_hot trimmed, which is why the twins were not landed
       (design notes, section PVT trim, The drawn twins).
   * - R29
     - A comparator output taken straight into the trim register can be
       metastable.
     - minor
     - Two synchroniser flops before the trim register.
     - Row gain_logic_bench and the fault trim_unsynchronised.
   * - R30
     - A start preset from an operating point never shows the chip's
       sequence.
     - minor
     - The starts run the sense window and the trim register after the ramp.
     - Not covered by a landed bench: the starts with the sense window and
       the trim register ran in one clean-clone run (b5c3a59), where every
       start's decision matched its operating point's, and were taken out
       again for CI's CPU time (design notes, section PVT trim).
   * - R31
     - The threshold is a ratio to the bias reference.
     - minor
     - The datasheet states the reference tolerance assumed.
     - *Datasheet*, section Trim sensor: ib at 18 and 22 uA moves the reading
       by +0.08 and -0.07%.
   * - R32
     - The off units cost about 0.05 dB at tt; full twins read 0.15 dB.
     - serious
     - Size the trim to each point's need or add no units.
     - The drawn full twins cost 0.16 to 0.37 dB at tt (design notes,
       section PVT trim); not landed. Twins behind gate and drain switches
       cost 0.07 dB at tt but missed at ss_hot trimmed, and doubled banks on
       a regulated supply, which leave no unit off, missed the phase row
       where they met the noise row (design notes, sections Switched twin
       groups and A regulated supply for doubled banks, what-ifs).
   * - R36
     - The trim had no linearity budget.
     - serious
     - Trimmed conversion gain within 0.5 dB of untrimmed; two-tones in the
       trimmed state.
     - Not covered: the trimmed state is not landed.
   * - R41
     - The line between meeting and missing on lnta_rx lies within 5% of
       tt at 27 C.
     - serious
     - One threshold near 8 uS/K; the misses between 8.4 and 9.2 uS/K stay
       listed.
     - ``make gm_sense_points``: threshold 7.64 uS/K at tt. ``make
       trim_map``: lnta_rx's misses read up to 9.86 uS/K, above tt's 9.74,
       so no threshold separates them; the trimmed state is not built.
   * - R42
     - A temperature trip can't place the trim.
     - serious
     - The rule rests on gm/T alone.
     - As R41.
   * - R43
     - Two replica units can't resolve the threshold (about 14% a sigma).
     - serious
     - Replica arrays; an error budget of about 10% at 3 sigma.
     - Row gm_sense_spread (sigma/mean 1.40% against 3.33%) and
       ``make gm_sense_budget`` (4.2% at 3 sigma).
   * - R44
     - An absolute resistor value moves the threshold by about 14%.
     - serious
     - The step is a resistor ratio; the PTAT resistor's corner remains and
       moves the reading away from the trim at the slow corners.
     - ``make gm_sense_points``, threshold 6.76 uS/K at ss_hot and
       9.00 uS/K at ff_cold.
   * - R45
     - One step applies ss_hot's hardware wherever the sensor trips.
     - serious
     - ff never trims under the gm/T rule.
     - ``make gm_sense_points``: ff_85 reads +10.7% of margin.
   * - R46
     - tt's off state is that of the largest step.
     - serious
     - Forms weighed before drawing.
     - Design notes, section PVT trim.
   * - R47
     - A reset released on a slow ramp reads a weak gm.
     - minor
     - Retrim when the temperature or supply moved; reset only with vdd in
       range.
     - *Datasheet*, section Trim sensor.
   * - R48
     - The sense window and settling must fit the 2 us start-up row.
     - minor
     - A 12-cycle window; the starts print their decision beside the
       operating point's.
     - The window is in gain_control (row gain_logic_bench) and in
       gain_step's co-simulated start; the starts of the clean-clone run of
       b5c3a59 settled by 1.06 us with it. Not in the landed rx_tran.
   * - R49
     - Two what-ifs disagree on the trimmed conversion gain.
     - minor
     - rx_tran's running gain judges it.
     - Not covered: the trimmed state is not landed.

Seventh round
-------------

The trim's supply form, built on a branch that did not land, was read by
one reader with the branch's cells, decks and records, by reading and hand
calculation, and the plan's trim was rewritten around it. The form is now
on branch supply, which main keeps in its history only (design notes,
section PVT trim, Branch supply), so every entry below is covered by runs
on that branch and by no row on main.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R50
     - Points just under the threshold miss the nf row when the sensor
       leaves them untrimmed (tt at 1.9 V and 85 C, 4.72 dB at 51 ohm).
     - serious
     - Threshold and Rfeed chosen together so that every point in the
       sensor's 3-sigma band meets the row in both states.
     - Branch supply: threshold 9.06 uS/K and Rfeed 29.5 ohm, with the six
       band points meeting the row in both states, ss at 1.9 V and 85 C by
       0.004 dB; lnta_rx draws 33.87 mW at tt, so no Rfeed leaves margin on
       both rows, and lnta_rx_hr draws 34.30 mW there, over the power row.
   * - R51
     - The ff points that a threshold near 9 uS/K trims have no S11 figure
       bypassed.
     - serious
     - rf_ac bypassed at the ff points before the threshold is chosen.
     - Branch supply: S11 bypassed no worse than -10.49 dB over the map
       (ff at 1.9 V and 85 C).
   * - R52
     - The doubled banks overdrive the TIAs, and the transistors' two-tone
       falls under the row at the slow corners.
     - serious
     - Base R_F lowered by the untrimmed Gm ratio, trim ratios from each
       receiver's Gm ratio, two-tone records in the sensed state.
     - Not covered: R_F was not changed on branch supply. The model's IIP3
       reads -8.13 dBm at tt there, and lnta_rx_hr's twotone post refuses
       its run at tt (a TIA output common mode 33.4 mV from vcm).
   * - R53
     - The poly corner moves the sensor's reading, so a tt die with low
       poly trims.
     - serious
     - The map gains tt with low and high passives, and the datasheet gives
       the power of both states there.
     - Branch supply: tt with low passives reads 8.31 uS/K, trims and draws
       49.54 mW held on (35.04 mW untrimmed); with high passives 32.92 mW
       untrimmed.
   * - R54
     - CI can't reach 200 CPU-minutes by moving only the non-start decks off
       the sensor.
     - serious
     - Transients take the decision from a second circuit, and the starts
       run on the sensor's port behaviour beside a record start with the
       real sensor.
     - Branch supply: the non-start decks save about 5 CPU-minutes, and the
       sixteen start and gain_step runs take about 67 CPU-minutes less the
       core check; no clean-clone run of the branch was made.
   * - R55
     - tia_hr keeps the twin form's trim ratio of 1.8.
     - minor
     - Each ratio from its own receiver's Gm ratio.
     - Not covered: the ratios were not changed.
   * - R56
     - rx_tran's sense window is not gain_control's sequence.
     - minor
     - The start's window and trim edge timed as gain_control's cycles.
     - Branch supply: sense_en rises at 0.246 us and the trim edge falls at
       0.708 us in the ramp start, as the RTL gives them, and the posts
       print both.
   * - R57
     - The sensor's mismatch is 5.5% at 3 sigma, not 4.2%.
     - minor
     - The band uses 5.5%.
     - Branch supply: 1.82% a sigma over 100 samples at the new threshold,
       and a band of 6.2% with the comparator's offset and the reference.
   * - R58
     - core_feed's decoupling and bypass take the core past its area budget.
     - minor
     - The budget covers core and feed, at most 80,000 um2.
     - Not covered: core_feed is not drawn.
