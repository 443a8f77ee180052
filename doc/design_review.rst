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
     - Row ``gm`` (rf_ac) at every corner. Row ``core_gm`` (core_ac) waits
       for the drawn core.
   * - 2
     - A fixed gm ratio cannot follow abs(Av) over the corners. Gain
       imbalance reached -2.2 to -3.1 dB and phase 21 to 23 degrees at ss_hot.
     - serious
     - Ratio set from the simulated abs(Av) over the corners, 1.3 dB and
       15 degrees budgeted before mismatch, Am output pole at least 3 GHz.
     - Rows ``imbalance_gain`` and ``imbalance_phase`` (rf_balance, 20
       mismatch samples, every corner). The sizing steps of the ratio, with
       their noise and balance cost, are recorded in doc/design_notes.rst
       from the sizing decks, which the project does not keep.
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
     - Row ``iip3`` waits for the behavioural model. The in-band compression
       run of the transistors at ff_cold comes with the model and has not
       been run.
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
     - The clocked blocker run at 100 MHz offset is not built yet.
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
     - Row ``core_gm``, which waits for the drawn core.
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
