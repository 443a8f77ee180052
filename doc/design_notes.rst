Design notes
============

Each entry is a failure met while building the first cut of the receiver,
with its cause and the fix. Figures come from the block characterisation decks
used while sizing each block, on the schematic with simplified loads, unless
an entry names a testbench of the project. Those sizing decks are not kept in
the project, so their figures can't be rerun from it.

Mixer and bias
--------------

Switch threshold above the plan's figure
  The plan took the switch threshold with body effect as about 0.75 V at
  ss_cold. The kit's nfet_01v8 gives 0.82 V at tt and 0.88 V at ss_cold with
  the source at VDD/3, so only about 0.25 V of overdrive is left at ss_cold,
  and the highest on-resistance comes at ss_hot. The switches were sized on
  that (W 60 um, L 0.15 um, 12 fingers), which gives 15 to 41 ohm over the
  corners against a 1 to 3 kohm bank output, with 0.18 pF of gate load per
  phase.

VDD/3 divider upside down
  The first divider had one strip above vcm and two below, which gives
  2 VDD/3. The fix puts two strips between vdd and vcm and one to vss.

Decoupling capacitor larger than one MIM unit
  The vcm decoupling capacitor was drawn as one 45 x 45 um MIM. Magic's
  sky130 MIM generator stops at 30 um on a side, so it became two 30 x 30 um
  units (3.6 pF).

Mirror compliance under a weak diode load
  A pfet_01v8 W 4 L 1 diode at the TIA bias pin held it 1.4 V below vdd and
  pushed the bias mirror out of saturation (19.2 uA at ss_cold). The TIA's
  bias diode must keep its pin within about 1.1 V of vdd at 1.7 V. The TIA's
  own diode (pfet_01v8 8/1, two fingers, two copies) does.

LNTA core
---------

The unit inverter
  lnta_unit is nfet_01v8_lvt 5/0.15 um with pfet_01v8_lvt 10/0.35 um. The
  ``unit`` testbench reads one Am unit inside lnta_core at its self-biased
  trip point (``make unit_table``, schematic):

  ========  ======  =======  ===============  ===========
  Corner    gm mS   I mA     C input, fF      trip, V
  ========  ======  =======  ===============  ===========
  tt        3.09    0.323    25.8             0.846
  ss_cold   2.40    0.137    23.9             0.811
  ss_hot    2.30    0.209    25.1             0.826
  ff_cold   4.15    0.489    26.3             0.869
  ========  ======  =======  ===============  ===========

The plan's gm-ratio rule pushed the phase imbalance over its row
  The plan sets gmn/gmp at the mean of the simulated abs(Av) over the corners
  (4.90 at 960 MHz, so 21:5 units). That balanced the gain, but the fifth gmp
  unit loads am_out, and the phase imbalance at ss_hot reached 25.8 degrees,
  over the 25 degree row, while Am's residual noise doubled. The fix keeps 4
  gmp units (5.25, 7% above the mean, because the n bank loses more current
  into its own output impedance) and raises abs(Av) with 13 Am units and Rf
  275 ohm instead. The cost of each step, from the block characterisation
  decks with a simplified mixer and TIA load:

  ======================  =========  =======  =================  ============  ==========
  Sizing                  S11 worst  Gm min   Imbalance worst    NF tt/ss_hot  I at tt
  ======================  =========  =======  =================  ============  ==========
  plan, 10/21/4, Rf 300   -13.0 dB   35.3 mS  -1.89 dB, 24.4 deg  2.83/3.82 dB  11.4 mA
  ratio rule, 10/21/5     -12.9 dB   38.6 mS  +1.38 dB, 25.8 deg  2.83/3.85 dB  11.7 mA
  chosen, 13/21/4, Rf 275 -12.5 dB   37.8 mS  +0.66 dB, 22.8 deg  2.88/3.82 dB  12.4 mA
  ======================  =========  =======  =================  ============  ==========

  Rf 250 ohm with 14 Am units bought only 1.1 degrees more, for 0.15 dB of
  noise figure and S11 at -11.5 dB, and was not taken.

Phase imbalance and Am output pole budgets missed
  Before mismatch the phase imbalance is 16.6 to 22.8 degrees over the
  corners, against a budget of 15 degrees, and Am's output pole is 2.74 GHz
  at ss_hot against 3 GHz. The binding row (25 degrees over the mismatch
  samples) holds, with little margin at ss_hot. The 4 gmp gates are most of
  the am_out load, and a 3 GHz pole alone already costs about 18 degrees at
  960 MHz, so the two budgets cannot both hold with this unit. Lighter am_out
  wiring and a gmp device with less gate capacitance are the levers left.

Sign of the current-injection ratio
  The first Am loop run gave 35 degrees of margin, because the ratio of the
  current injection was taken with the wrong current. The formula was checked
  on a loop that can be solved by hand (a driver of gain -A and output
  impedance Zs into a load Zl), which the measurement tests now hold, and the
  margin came to 140 to 149 degrees.

Source noise temperature
  ngspice 45 reads a resistor's own ``temp`` as 27 C above the value given,
  at every circuit temperature, so ``temp=16.85`` made a 317 K source and the
  noise factor read about 0.1 high. The source now carries ``temp=-10.15``,
  and rf_noise's post script derives the source temperature from its own
  noise contribution and refuses a run where it is not 290 K.

TIA
---

Common-mode error of 14.5 mV at tt
  A plain diode load into the CMFB pull-downs gave only 17 dB of CM loop
  gain. A split load (M11, which returns half of the sense-side current into
  the drive node) and a wider error pair raised it to 33 dB, with output
  common-mode errors within 2.8 mV of vcm.

Common-mode error of 115 mV with lvt pull-ups
  pfet_01v8_lvt output devices at L 0.35 um have five times the output
  conductance of pfet_01v8, so the class-AB balance moved the common mode far
  off. The pull-ups went back to pfet_01v8.

Low first-stage gain
  With nfet_01v8 loads only 0.22 V was left across the input pair, the TIA
  input impedance was 22 ohm per side and the transimpedance read 5% low.
  nfet_01v8_lvt loads, a pair length of 1 um and a larger R1 brought the
  input to about 9.5 ohm.

Differential margin of 47 degrees that Miller capacitance did not fix
  The crossover sat in a phase dip of the feedback network, between its pole
  near 1 MHz and the R_F C_F zero at 4 MHz, while the output pole, loaded by
  C_F in series with C_sh, was near 13 MHz. A larger Cc only moved the
  crossover into the dip. A 5 kohm zero-nulling resistor in series with Cc
  fixed it (67 to 76 degrees over the corners).

Common-mode offset under mismatch
  The first mirror references were only 0.3 um2, and the output common-mode
  offset had a sigma of about 12 mV. Units four times larger brought it to
  about 5.5 mV.

Common-mode margin lower in the receiver than on the block bench
  The block bench, with ideal vcm and bias and a 20 ohm plus 10 pF stand-in
  at each input, gave 57.7 degrees of CM margin at ff_cold. The loops bench
  on the whole receiver (signoff run signoff/rx.toml, schematic) gives 49.6
  degrees there, against the 45 degree row. Nothing was changed for it in
  this first cut, but it is the thinnest stability margin of the receiver
  and the first to watch when the TIA load changes.

MIM multiplier passed under a name the model ignores
  tia.spice first gave its large MIMs ``mf=``, which the kit's
  cap_mim_m3_1 subcircuit does not declare, and ngspice dropped it without a
  word. The capacitance was right through ``m``, but the mismatch term scales
  with ``mult``, so each 44-unit C_F had the mismatch of a single 30 um unit.
  The SPICE levels now pass ``mult`` with ``m``. The kit's xschem symbol
  writes ``MF``, which leaves the same overstatement on the vcm decoupling
  capacitor (two units), where mismatch does not matter.

Benches
-------

Mismatch seed after the corner header
  ngspice keeps the first ``.option seed`` it reads and warns about the rest.
  A seed placed after a header that already sets one changes nothing, so
  every sample is the same. Hand-run decks put their seed first, and the
  sign-off benches leave the seed to the sign-off tool.

The unit cannot be simulated on its own
  signoff brings into a run only the listed cells that the deck instantiates,
  and lnta_unit is a child of lnta_core, not a listed cell. The unit bench
  therefore instantiates lnta_core and reads one Am unit at its self-biased
  trip point through the devices' own operating-point values.
