Design notes
============

Each entry is a failure met while building the receiver, with its cause and
the fix. Figures of the first cut come from the block characterisation decks
used while sizing each block, on the schematic with simplified loads, unless
an entry names a testbench of the project. Those sizing decks are not kept in
the project, so their figures can't be rerun from it. Figures of the drawn
core name the testbench and say whether the core was the schematic or the
extracted layout.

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
  trip point (``make unit_table``, schematic, four fingers a device):

  ========  ======  =======  ===============  ===========
  Corner    gm mS   I mA     C input, fF      trip, V
  ========  ======  =======  ===============  ===========
  tt        2.92    0.299    26.1             0.859
  ss_cold   2.21    0.125    24.0             0.832
  ss_hot    2.14    0.192    25.3             0.844
  ff_cold   4.02    0.461    26.7             0.875
  ========  ======  =======  ===============  ===========

  These are the four-finger devices of the drawn core. The first cut's
  single-finger unit gave 3.09 mS and 0.323 mA at tt.

The plan's gm-ratio rule pushed the phase imbalance over its row
  The plan sets gmn/gmp at the mean of the simulated abs(Av) over the corners
  (4.90 at 960 MHz, so 21:5 units). That balanced the gain, but the fifth gmp
  unit loads am_out, and the phase imbalance at ss_hot reached 25.8 degrees,
  over the 25 degree row, while Am's residual noise doubled. The fix keeps 4
  gmp units (5.25, 7% above the mean, because the n bank loses more current
  into its own output impedance) and raises abs(Av) with 13 Am units and Rf
  275 ohm instead. The first cut's sizing table came from the block
  characterisation decks, which the project does not keep. It is replaced by
  the sweep that ``make ratio_sweep`` reruns from the project's own
  testbenches (see *Gm ratio, Rf and C_lag sweep*, made by ``make ratio_sweep``).

Phase imbalance and Am output pole budgets missed
  Before mismatch the phase imbalance is 16.6 to 22.8 degrees over the
  corners, against a budget of 15 degrees, and Am's output pole is 2.74 GHz
  at ss_hot against 3 GHz. The binding row (25 degrees over the mismatch
  samples) holds, with little margin at ss_hot. The 4 gmp gates are most of
  the am_out load, and a 3 GHz pole alone already costs about 18 degrees at
  960 MHz, so the two budgets cannot both hold with this unit. Lighter am_out
  wiring and a gmp device with less gate capacitance are the levers left.

Four fingers cost 5% of the unit's gm
  The unit devices were split into four fingers (1.25 um for the nfet,
  2.5 um for the pfet), so that the gate resistance, which neither the kit's
  models nor a capacitance-only extraction hold, stays small. The kit's model
  reads narrower fingers with less gm, and the unit at tt fell from 3.09 to
  2.92 mS and from 0.323 to 0.299 mA (``signoff sim signoff/rx.toml unit``,
  schematic). The nfet's fingers and the pfet's take about equal shares. At
  ss_hot on the schematic, with 21 gmn units and no C_lag, Gm fell from 37.4
  to 34.3 mS and the noise figure rose from 3.78 to 3.96 dB. Nothing was
  changed for it, because the rows keep their margin and the unit's size is
  what the counts were derived from.

C_lag set on the schematic was too small on the extracted core
  A 1 pF C_lag (W 22 L 22) took the phase imbalance at 960 MHz, before
  mismatch, from 17.6 to 4.8 degrees at ss_hot on the schematic. On the
  extracted core it read 10.4 to 12.4 degrees over the corners, with the p
  path still lagging, because the extraction adds 70 fF on am_out, which lags
  the p path, while C_lag already stood for the n path's share. C_lag became
  1.6 pF (W 28 L 28), which brought the phase to 4.3 to 7.6 degrees, but the
  gain imbalance grew to 0.5 to 1.0 dB (p larger), because C_lag also takes
  current from the n path. Two more gmn units (24, gmn/gmp 6.0) recentred it.
  Each step at ss_hot, from ``signoff sim signoff/rx.toml`` rf_ac, rf_balance
  (``--samples 0``) and rf_noise. The first two rows hold a 2 x 2 um MIM,
  about 10 fF, in C_lag's place. The extracted rows are Magic's netlist,
  before its fingers were merged (see below):

  ================================  ==========  =====  =====  ==========  =========  ==========
  Step                              Core        Gm mS  NF dB  Am noise %  Gain dB    Phase deg
  ================================  ==========  =====  =====  ==========  =========  ==========
  first cut sizing, 21 gmn          schematic   37.4   3.78   6.0         0.13       17.6
  four fingers                      schematic   34.3   3.96   5.8         0.34       17.6
  C_lag 1 pF                        schematic   33.2   4.10   10.2        0.39       4.8
  22 gmn                            schematic   33.8   4.04   9.7         0.06       4.9
  22 gmn, C_lag 1 pF                extracted   33.1   4.13   10.4        0.06       10.9
  22 gmn, C_lag 1.6 pF              extracted   32.1   4.27   13.3        0.67       4.3
  24 gmn, C_lag 1.6 pF (chosen)     extracted   33.1   4.18   12.6        0.07       4.6
  ================================  ==========  =====  =====  ==========  =========  ==========

  The noise figure at ss_hot moved the wrong way by 0.40 dB over these steps,
  0.18 dB of it for the fingers and most of the rest for C_lag, and Am's
  residual noise share doubled. The equaliser corrects the signal, whose p
  path carries Am's output pole, but Am's own noise reaches rf through Rf from
  am_out, so it carries that pole on both paths. The row (4.5 dB) keeps 0.3 dB
  of margin.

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

Drawn core
----------

The core is drawn by ``layout/lnta_core.tcl`` from the kit's Magic device
generators (``make layout``). ``signoff run signoff/lnta_core.toml`` passes
DRC (the kit's KLayout deck and Magic's full rules), LVS and core_gm at every
corner. The figures below are from the extracted layout.

Gate resistance above the plan's 1 ohm a bank
  The kit's MOS models have no gate resistance and the extraction is
  capacitance only, so this is a hand estimate. The poly is 48.2 ohm/sq and a
  poly contact 152 ohm (the kit's Magic technology file). At L 0.15 um the
  nfet generator contacts each finger at one end only, alternating top and
  bottom, so a 1.25 um finger has 48.2 x 8.33/3 + 152 = 286 ohm and a unit
  71.5 ohm. The pfet (L 0.35 um) is contacted at both ends, 48.2 x 7.14/12 +
  76 = 105 ohm a finger and 26.2 ohm a unit. For the banks:

  =========  =========  ===========  ===========  ============================
  Bank       Units      nfet gates   pfet gates   Effective, equal n and p gm
  =========  =========  ===========  ===========  ============================
  Am         13         5.5 ohm      2.0 ohm      1.9 ohm
  gmn        24         3.0 ohm      1.1 ohm      1.0 ohm
  gmp        4          17.9 ohm     6.5 ohm      6.1 ohm
  =========  =========  ===========  ===========  ============================

  The plan's budget of 1 ohm a bank counted poly alone and both ends
  contacted. The contact resistance dominates, and the gmn bank's nfet gates
  miss it. Referred to the 50 ohm source, the gmn bank's gate noise is about
  Rg/Rs = 2% of the source noise, the gmp bank's about 6.1/(abs(Av)^2 Rs),
  0.5%, and Am's is cancelled with the rest of Am's noise. That is about
  0.1 dB of noise figure at ss_hot that no figure holds. The generator draws
  no more contacts at this length, so a poly strap of our own now joins the
  nfet heads (see Gate resistance of the metal2 tracks below, where the
  resistance extraction replaces this estimate).

out_p and out_n wiring differ by more than the plan's 20 fF
  ``make wiring`` sums every extracted capacitor on a net. am_out carries 69.7
  fF (budget 100 fF), out_p 42.8 fF and out_n 208.9 fF, so the two outputs
  differ by 166 fF. The out_p and out_n tracks are parallel and drawn to the
  same length along the gm row. The difference is in the units' own drain
  wiring, about 4.8 fF a unit from a one-off extraction of the unit cell alone
  (no make target reruns it), which out_n has for 20 more units, and in
  C_lag's plate and its strap at out_n. Both follow the design rather than the
  routing. The unit wiring scales with the unit count as the banks' drain
  junctions do, and C_lag's wiring counts towards C_lag, whose value was set
  on the extracted core. The effect of the whole difference is in the phase
  imbalance measured on the extracted core. The 20 fF figure of the plan is
  not met as a whole-net sum.

Transients four times slower on the extracted core
  Magic writes every finger as a device of its own, 364 MOSFETs against the
  schematic's 76, and rx_tran at tt did not finish within its 20 minutes.
  ``make merged_core`` now merges each group of parallel fingers (same nets,
  model, length and finger width) into devices of the schematic's geometry
  (W 5 or 10 um in four fingers), with m and mult set to their count, and
  keeps every extracted capacitor and resistor. signoff/rx.toml simulates
  that netlist. Mismatch scales with mult, so a merged bank keeps the
  mismatch of its units taken together. The kit's corner threshold shift
  scales with each device's width, which Magic's netlist gives as one finger
  (1.25 um). On the merged netlist Gm reads 1.4% higher at ss_hot and 3% at
  ss_cold than on Magic's (``signoff sim signoff/rx.toml rf_ac`` against the
  core_gm row of ``signoff run signoff/lnta_core.toml``, which keeps Magic's
  netlist), and within 0.6% at tt and ff_cold.

Clocked blocker at 100 MHz offset
  ``make clocked_blocker`` runs the receiver with the LO running at 960 MHz,
  a wanted tone at LO + 1 MHz at -50 dBm and a -20 dBm blocker at 860 MHz,
  and compares the conversion gain with the same run without the blocker.
  On the extracted core (merged fingers) the gain falls from 26.07 to
  25.73 dB at tt (0.33 dB) and from 24.23 to 23.71 dB at ss_hot (0.51 dB).
  With 15 Am units and the 120 um mixer switches it falls from 26.95 to
  26.60 dB at tt (0.35 dB) and from 25.16 to 24.63 dB at ss_hot (0.53 dB).
  With the quiet TIA and C_lag at 1.2 pF it falls from 31.23 to 30.88 dB at
  tt (0.34 dB) and from 29.67 to 29.17 dB at ss_hot (0.51 dB). This is a
  record, and no row judges it.

Generator cells placed off their intended centre
  Not every device generator centres its cell on the cursor box, and turning
  a cell upside down moves it. Devices first landed over the gm row. The
  script now measures each cell's box after placing or flipping it and moves
  it to the intended centre.

C_lag's bottom plate open in LVS
  The via2 to C_lag's bottom plate lay outside the plate's metal3, so LVS
  found vss short of one MIM bottom plate. The tap is now placed from the
  capacitor's measured box, so it stays on the plate when C_lag is resized.

Serpentine bias resistors short by the bends
  Magic extracts each bend of a serpentine a little short, so Rbp read 673.0
  against 680 um, 1.03% off, over LVS's 1%. The segments were lengthened
  (40 of 17.18 um for Rbp, 10 of 13.67 um for Rbn), which extract as 680.2
  and 136.0 um, and the schematic keeps its lengths.

Metal1 spacing at the dummy units
  The kit's via1 helper draws 0.36 um metal1 pads, which broke the metal1
  spacing on stripes 0.48 um apart. Those vias now overhang along the stripe
  (0.26 um wide).

core_ac found no mixer
  A kind-analog configuration lists only the drawn core, so ngspice stopped
  at the unknown mixer_quad subcircuit. core_ac includes the netlisted
  mixer, TIA OTA and bias mirror schematics itself, and its run folder holds
  the extracted core with its 40 wiring capacitors beside them.

Supply rails of the first drawn core
  The first drawn core had 0.36 um metal2 rails along each row, fed from the
  row's left end through one via2 cut. The sign-off extraction is capacitance
  only, so no row saw them. The ir_drop testbench of signoff/lnta_core.toml
  (``make ir_drop CORNER=tt``) extracts the built GDS again with Magic's
  extresist, in the style of the corner's resistor corner, solves the core's
  operating point alone and runs core_ac on the resistance-extracted core. On
  a copy of the first layout, with the testbench as it now is:

  =====================================  =======  =======  =======  =======
  Figure                                 tt       ss_cold  ss_hot   ff_cold
  =====================================  =======  =======  =======  =======
  Core current, C only (mA)              12.66    4.98     7.83     20.20
  Core current, R and C (mA)             8.38     3.29     5.18     13.47
  Drop on vdd to the stack tops (mV)     130.7    68.7     108.3    153.4
  Rise on vss (mV)                       117.0    63.1     99.3     134.1
  Gm, C only (mS)                        47.61    35.48    33.08    64.25
  Gm, R and C (mS)                       30.40    19.90    19.12    45.06
  =====================================  =======  =======  =======  =======

  The gm row's rail also carried 12.9 mA at ff_cold, against the kit's
  1.0 mA for 0.36 um of metal2. Each row now has metal4 straps (vss 3.55 um,
  vdd 4.85 um) with metal5 stitched over them by via4 groups at every unit,
  fed at both ends from metal5 spines (4.8 um) that carry a vdd and a vss pin
  on each side. The metal2 rails are wider (0.58 and 1.39 um), with a
  via2/via3 stack at every unit boundary. The datasheet's supply table gives
  the drop and current at every corner, and the current table below the
  electromigration margins.

  Magic merges each source stripe's licon, li, mcon, metal1 and via1 into one
  resistor (69.7 ohm on an nfet middle stripe at tt, 34.5 ohm in the ff_cold
  style) from the diffusion contact to the metal2 rail, so the network has
  no metal1 node. The testbench takes the rail node at the stripe's via1 in
  its place (the stack top): on each source terminal's path of least
  resistance to the pins, the last node at the stripe's x, or the first node
  where another stripe's path joins. Every label of a supply becomes one
  node named after its net, so both pins of a supply are fed together.

Wiring capacitance counted twice in the resistance-extracted netlist
  Magic's netlist with ``ext2spice extresist on`` keeps each net's lumped
  capacitance at its port and adds the net's capacitance again over its
  pieces. out_p had 20 fF at the pin and 31 fF over the pieces, against 16 fF
  in the capacitance-only netlist, and Gm on the resistance-extracted core
  read 1.2 mS low at tt. The testbench now drops extresist's capacitors and
  puts the sign-off extraction's on the port nodes, so that the two Gm
  figures differ by the resistance alone.

Gate resistance of the metal2 tracks
  extresist skips a net that reaches only gates, because it has no drive
  point, so the testbench makes the rf, gate_n and gate_p labels ports. On
  the first drawn core the gmn nfet gates read 13.0 ohm from the gate_n pin
  at tt, against the 3.0 ohm that poly and contacts had given by hand above.
  gate_n ran on 0.5 um of metal2 along the whole gm row from its right end,
  about 30 ohm end to end. 11 and 12.5 ohm in series with gate_n and gate_p
  raised the held-on NF from 3.04 to 3.55 dB at tt and from 4.21 to 4.64 dB
  at ss_hot in a what-if. Each nfet now has a poly strap joining its finger
  heads at both ends (12 poly contacts a unit, against the pfet's 8), and the
  gates and outputs run on metal4 buses: gate_n 4.8 um with 3.6 um of metal5
  over it, gate_p 1.6 um below it, out_n and out_p 1.8 um each above the gm
  row, and rf 1.1 um below the Am row, each joined to every unit's metal3
  line by a via3 array. A via4 drawn as one array along the whole gate_n bus
  made extresist leave its metal5 out of the network, so the cuts are drawn
  in groups at the unit boundaries.

  extresist puts each gate terminal at the middle of its finger and lumps the
  poly from the contact to it (236 ohm a half finger on the nfet), so the
  figure holds Rsh W/(4 L) of channel poly a finger where the distributed
  gate acts as Rsh W/(12 L). The datasheet's estimate takes the difference
  off. The gmn bank then comes to 0.81 ohm at tt and 0.43 ohm at ff_cold,
  within the plan's 1 ohm, but to 1.25 ohm at the slow corners, whose
  extraction style reads poly and contacts higher (the correction takes the
  typical poly, so those figures lean high). The gmp bank stays at about
  5 ohm at tt, most of it inside its four units, whose 16 fingers of each
  kind hold about 0.97 ohm of distributed poly alone, so it can't reach 1 ohm
  with this unit. Am comes to about 1.7 ohm at tt, most of it in the units'
  own contacts. The gmp and Am gates add about 0.05 dB at ss_hot together,
  because the gmp bank carries about 9% of i_d per volt at its gate and Am's
  gate noise cancels with its channel noise, and all gate resistance adds
  0.03 to 0.11 dB (the datasheet's gate-resistance table).

Gm on the resistance-extracted core under 30 mS at the slow corners
  With the new rails and the gm row's buses, the resistance-extracted Gm
  read 27.27 mS at ss_hot and 29.20 mS at ss_cold, against the ir_drop
  testbench's own row of 30 mS. The units' source contacts (585 ohm a licon
  cut on p+ and 185 ohm on n+, higher in the slow corners' style) cost 9.8
  to 10.5% of the capacitance-only Gm there, and the wires 5.7%. The
  contacts are the generator's, so the receiver was given more Gm, one step
  after the other (ss_hot, rf_balance with no samples for the phase):

  ==========================================  ==========  =========  ==========
  Step                                        Gm, R (mS)  Phase deg  S11 worst
  ==========================================  ==========  =========  ==========
  Gate and output buses in the gm row         27.27       6.6        -13.96 dB
  Mixer switches and couplers (below)         30.43       15.7       -13.49 dB
  C_lag in two units of 1.2 pF                29.32       10.6
  Am of 15 units                              30.85       10.5       -14.43 dB
  C_lag's plates, metal5 straps, rf bus       31.88       10.5
  ==========================================  ==========  =========  ==========

  The second step took the mixer switches from 60 to 120 um, C_gn from 10 to
  15 pF, C_gp from 2 to 3 pF and the output couplers from 20 to 30 pF.
  The smaller switch resistance moves the pole that C_lag forms with the
  mixer and TIA input, so C_lag had to grow with it. Two more Am units raise
  abs(Av), and with it the gmp path, for 1.1 mW, and take the worst match at
  ff_cold to -11.46 dB. The banks keep their unit counts and ratio, because
  the gain steps of later work switch them in proportion. The last step
  found the largest wire loss: C_lag's bottom plates reached vss through a
  0.36 um metal2 line 32 um long from the gm row's end, 18.6 ohm in series
  with C_lag, which cost 2.9% of Gm at ss_hot, while the metal5 over the
  straps halved the drop but moved Gm by 0.1%. With the contacts at 6 to 11%
  and the wires now about 3% of the capacitance-only Gm, the
  resistance-extracted Gm stays 8 to 14% under it (the datasheet's supply
  table), more than the 5% aimed for. The contacts' share is printed apart.

am_out above the plan's 100 fF
  With 15 Am units and the rf bus, am_out carries 106 fF of wiring (``make
  wiring``). The plan budgeted 100 fF, at about 3 degrees of phase balance
  for each 50 fF at ss_hot. C_lag was set on the extracted core with that
  load, so the phase imbalance of the rows counts it.

Supply current and electromigration
  Currents at ff_cold from the capacitance-only operating point (21.2 mA, 43
  units, 0.49 mA a unit), which is higher than the resistance-extracted one.
  A row's strap end is taken to carry the share that the resistance
  extraction showed for the first strap layout (half the gm row, at most 75%
  of the Am row), all of it through the metal4 and its via4 array, which
  bounds what the metal5 takes off. Limits are the kit's (sky130_fd_sc_hd
  technology LEF, max corner, Tj 90 C).

  ===================================  ==========  ==========  =========  ====
  Element                              Size        Current     Limit      Used
  ===================================  ==========  ==========  =========  ====
  nfet middle source stripe, via1      2 cuts      0.25 mA     0.58 mA    42%
  nfet middle source stripe, mcon      3 cuts      0.25 mA     1.08 mA    23%
  pfet middle source stripe, via1      4 cuts      0.25 mA     1.16 mA    21%
  pfet middle source stripe, mcon      7 cuts      0.25 mA     2.52 mA    10%
  vss rail, metal2                     0.58 um     0.49 mA     1.62 mA    30%
  vdd rail, metal2                     1.39 um     0.49 mA     3.89 mA    13%
  Unit boundary stack, vss             16 cuts     0.49 mA     7.7 mA     6%
  Unit boundary stack, vdd             22 cuts     0.49 mA     10.6 mA    5%
  gm row vss strap end, metal4         3.55 um     6.9 mA      24.1 mA    29%
  gm row vdd strap end, metal4         4.85 um     6.9 mA      33.0 mA    21%
  Am row vss strap end, metal4         3.55 um     5.5 mA      24.1 mA    23%
  Am row vdd strap end, metal4         4.85 um     5.5 mA      33.0 mA    17%
  via4 at a vss strap end              6 cuts      6.9 mA      14.9 mA    46%
  via4 at a vdd strap end              9 cuts      6.9 mA      22.4 mA    31%
  Spine, metal5, at its pin            4.8 um      12.4 mA     49.0 mA    25%
  ===================================  ==========  ==========  =========  ====

  Every element keeps at least 20% to spare (54% or more). The stack counts
  are via2 and via3 cuts each; a stack carries at most one unit's current,
  because every unit has a stack on each side.

Supply leads
  ``make supply_leads`` runs the held-on receiver with ideal supplies and
  with 1 nH and 0.1 ohm in series with each of vdd and vss, at tt and
  ss_hot, on the extracted core (rerun with the quiet TIA and C_lag at
  1.2 pF):

  ==========  ================================  ==========  ==========  ==========
  Corner      Figure                            Ideal       Leads       Difference
  ==========  ================================  ==========  ==========  ==========
  tt          Gm at 960 MHz                     53.59 mS    53.58 mS    -0.001 dB
  tt          S11, worst from 450 to 960 MHz    -13.92 dB   -14.73 dB   -0.81 dB
  tt          Gain imbalance at 960 MHz         0.107 dB    0.073 dB    -0.034 dB
  tt          Phase imbalance at 960 MHz        15.47 deg   15.49 deg   +0.021 deg
  tt          Am loop phase margin              145.6 deg   144.2 deg   -1.42 deg
  ss_hot      Gm at 960 MHz                     38.39 mS    38.29 mS    -0.021 dB
  ss_hot      S11, worst from 450 to 960 MHz    -14.24 dB   -15.75 dB   -1.51 dB
  ss_hot      Gain imbalance at 960 MHz         0.435 dB    0.472 dB    +0.037 dB
  ss_hot      Phase imbalance at 960 MHz        17.87 deg   17.91 deg   +0.043 deg
  ss_hot      Am loop phase margin              140.0 deg   139.3 deg   -0.77 deg
  ==========  ================================  ==========  ==========  ==========

  Gm and the phase balance stay within 0.5 dB and 2 degrees, so the core
  has no decoupling of its own. The balanced outputs return their current
  through the TIAs, so the leads carry mostly the RF input's current
  returning to ground.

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
  and the first to watch when the TIA load changes. The quiet TIA's
  common-mode loop, with the same error amplifier and the 16 times larger
  first stage, reads 77 to 81 degrees over the corners (loops, extracted
  core).

MIM multiplier passed under a name the model ignores
  tia.spice first gave its large MIMs ``mf=``, which the kit's
  cap_mim_m3_1 subcircuit does not declare, and ngspice dropped it without a
  word. The capacitance was right through ``m``, but the mismatch term scales
  with ``mult``, so each 44-unit C_F had the mismatch of a single 30 um unit.
  The SPICE levels now pass ``mult`` with ``m``. The kit's xschem symbol
  writes ``MF``, which leaves the same overstatement on the vcm decoupling
  capacitor (two units), where mismatch does not matter.

Baseband noise adds 3.1 to 4.0 dB to the held-on estimate
  The nf row used to read i_d at 960 MHz, where the TIAs' own noise hardly
  arrives. ``make bb_noise`` (extracted core, switches held on) referred the
  I TIA's output noise at 100 kHz to the RF pin through the conversion gain.
  The TIA input noise was 15 to 21 pA/rtHz, about 73% of it from the
  first-stage nfet loads XM3P and XM3N (W 2 um, L 0.6 um, four each) and
  about 57% of it flicker noise at tt, which took the estimate from 2.2 to
  4.1 dB to 5.3 to 8.1 dB over the corners. The row now judges
  F_rf + F_fold + F_bb (next entries), and the OTA was redesigned for it.

The held-on noise gain missed the OTA's noise by about ten times
  Held on, the couplers leave each TIA input on C_sh alone, so in the
  channel the OTA's noise gain is 1.0. With the LO running, each mix node's
  capacitance is charged to each TIA input in turn, which puts a
  switched-capacitor resistance of about 1/(f_LO C) across the inputs (445
  ohm differential with C_lag at 2.4 pF and R_F at 742 ohm, from
  1 + 2 R_F/R = 4.37 at tt). The first rf_noise estimate, on the landed TIA,
  read F_bb 125 at tt (21 dB): the held-on noise gain alone gave 12. rf_noise
  therefore measures the OTA's noise gain in a short transient with the LO
  running, 1 mV at the I OTA's input at 1 MHz, and scales the OTA's held-on
  noise by its square. At 1 MHz the input shunt adds to the noise gain, so
  the figure leans high against the channel. The conversion gain in the same
  transient (an RF tone at LO + 2 MHz) refers the source noise.

  ``make clocked_noise_gain`` checks the 1 MHz figure against the channel.
  It runs the whole receiver with the LO running for 25.5 us, with 40 and
  80 kHz together on Vin_probe_p (one phase-modulated tone, because ngspice's
  sin takes one frequency) and 1 MHz on Vin_probe_n, and fits each tone over
  the last 25 us, which holds whole periods of all three and of the LO. The
  maximum step is 100 ps, because at 20 ps ngspice stopped at 15 us with
  "timestep too small" where the LO edges' breakpoints stop merging. On the
  extracted core it reads:

  ======  ======  ======  =====  =========================  =============
  Corner  40 kHz  80 kHz  1 MHz  rf_noise's figure (1 MHz)  Estimate over
  ======  ======  ======  =====  =========================  =============
  tt      3.653   3.655   3.930  3.928                      7.5%
  ss_hot  3.835   3.851   4.277  4.294                      11.5%
  ======  ======  ======  =====  =========================  =============

  The noise gain is flat across the channel, and the estimate reads 7.5 to
  11.5% above it, which puts 16 to 24% on the OTA's part of F_bb. At ss_hot
  that is about 0.2 dB of the 5.64 dB, so the row misses there with the
  in-channel figure too.

First quiet OTA: 8.7 degrees of differential margin
  Sixteen times the first-stage current (1.6 mA) with an input pair of
  4 x 960/2 um and loads of 20 x 32/16 um took the OTA's noise at tt from
  45 to about 3 nV/rtHz averaged over 1 to 90 kHz (block deck, I TIA alone).
  With Cc scaled eight times, the loops testbench read 8.7 degrees at tt.
  A larger Cc did not move the 16 MHz crossover: above the Cc zero the
  5 kohm RZ feeds the first stage forward with a gain of gm1 RZ, now 40.
  RZ went to about 560 ohm (W 2 L 2.2) and Cc to 32 units, which gives 60
  to 78 degrees over the corners (loops, schematic TIA, extracted core).

First quiet OTA: rx_tran never settled
  The ramp start and the preset start both ended with the TIA output common
  mode 19 mV off vcm and still moving at 3.2 us, with 12 dB of conversion
  gain. The first-stage CM node cmx drives the gates of both load banks
  (about 100 pF) through the two 87 kohm R1, a 4 us pole inside the
  first-stage CM loop. R1 went to about 8 kohm. Both starts then settle in
  about 1 us (rx_tran, tt and ss_cold).

First quiet OTA: model IIP3 of -16 dBm at tt and -36 dBm at ss_hot
  The fitted TIA cubic rose from 0.006 to 0.42 1/V^2 at tt. The long loads
  ran at 0.37 V of overdrive, so M6 and M8, which copy them, had little gm
  a microampere, and sinking the output's peak current pushed xa up into the
  input pair's headroom (0.23 V at ss_hot). The loads, M6 and M8 now share a
  56/8 um unit at about 0.2 V of overdrive, which keeps xa near 0.63 V at
  every corner. The TIA cubic is 0.005 to 0.044 1/V^2 over the corners and
  the model's IIP3 is -0.5 to 2.4 dBm (model testbench). The loads' thermal
  noise rose with their gm, about 10% on the OTA's noise voltage (block deck).

C_lag halved for the running noise gain
  C_lag was half of the capacitance that the running mixer switches into
  the TIA inputs. At 1.2 pF (two units of 17.3 um) with the first quiet
  OTA, the running noise gain at tt fell from 4.37 to 3.84 and the estimate
  from 4.81 to 4.41 dB, and the RF part at ss_hot from 4.01 to 3.89 dB,
  because C_lag also costs residual Am noise. The phase imbalance rose to
  13.0 to 19.3 degrees over the 20 mismatch samples at every corner
  (ss_cold worst, against 25), and Gm at ss_hot from 37.2 to 38.4 mS
  (rf_balance and rf_ac, extracted core). The
  harmonic-recombination variant of later work is to set C_lag again for
  both variants, against this cost.

Phase imbalance after the 120 um switches
  C_lag's pole is formed with the mixer's input resistance, which the 120 um
  switches halved. With C_lag at 1.2 pF the phase imbalance over the 20
  mismatch samples reads 15.9 degrees at tt and 19.7 degrees at worst
  (ss_cold), where it was 4.3 to 8.3 degrees with the 60 um switches. We set
  C_lag again on the extracted core (merged fingers, layout of e1ed0cb). The
  1.2 pF row is the drawn core as it stands. For the other rows both C_lag
  units were resized to squares of 20.0, 22.36 and 24.49 um, in the
  extracted netlist and in the schematic netlist that it is checked
  against, so those rows keep the wiring of the drawn 1.2 pF. Each row
  comes from ``signoff sim`` of rf_balance at every corner (20 samples),
  rf_noise at tt and ss_hot and rf_ac at ss_hot:

  =====  ==============  =========  ==============  ============  =====  ======  =====
  C_lag  Phase worst     Phase tt   Gain worst      Noise gain    nf_db  nf_db   Gm mS
  pF     deg             deg        dB              tt            tt     ss_hot  ss_hot
  =====  ==============  =========  ==============  ============  =====  ======  =====
  1.2    19.73 ss_cold   15.92      0.569 ss_hot    4.02          4.337  5.769   37.57
  1.6    17.57 ss_cold   14.28      0.359 ss_hot    4.21          4.441  5.989   37.22
  2.0    15.54 ss_cold   12.71      0.444 tt        4.40          4.554  6.225   36.84
  2.4    13.61 ss_cold   11.22      0.590 tt        4.59          4.675  6.473   36.45
  =====  ==============  =========  ==============  ============  =====  ======  =====

  Each 0.4 pF buys only 1.5 to 2 degrees of phase and raises the OTA's
  running noise gain (noise_gain_running) by about 0.19 at tt, which costs 0.10 to 0.12 dB of NF there and
  0.22 to 0.25 dB at ss_hot. The RF path alone (nf_rf_db) moves by 0.01 to
  0.02 dB a step at tt, so nearly all of the cost is F_bb. Balancing the
  phase to the 60 um switches' figures would take about 2.5 pF more, far past
  what the nf row allows. Only 1.6 pF keeps the nf row at tt, with 0.06 dB
  left, and the gate resistance that no simulation holds adds about 0.05 dB
  there (the datasheet's hand estimate), so 1.6 pF would leave about
  0.01 dB. We kept C_lag at 1.2 pF. The phase row keeps 5.3 degrees of
  margin at ss_cold, against a mismatch sigma of 0.23 degrees there. Against
  1.2 pF, the 1.6 pF point would have cost 0.35 mS of Gm at ss_hot (0.9%),
  0.10 dB of NF at tt and 0.22 dB at ss_hot, where the row stays pending at
  5.77 dB. S11 at ss_hot moves by less than 0.1 dB over the sweep.

  The same value serves lnta_rx_hr. mixer_oct keeps mixer_quad's
  on-resistance, so C_lag's pole stays where it is, and its four extra off
  switches put about 0.22 pF on each mix node, which lags both paths alike
  (about 1.7 degrees at ss_hot) and leaves the imbalance as it is. The
  running noise gain of the eight-phase mixer, which C_lag raises in the
  same way, is not measured yet, because lnta_rx_hr is not built.

The nf row is out of reach at ss_hot
  At ss_hot the circuit runs at 358 K against a 290 K source and Gm is at
  its lowest, so F_rf is 2.45 and F_fold 0.28, 2.73 together against the
  row's 2.82 (4.5 dB). That leaves 0.09 for the whole baseband, while R_F and
  the TIA's other resistors alone take 0.14 of it (14.5% of F_bb), so no OTA
  can close the row there. Three attempts were recorded, each with rf_noise
  on the extracted core at ss_hot:

  =================================================  =====  ======  ====  =====
  Attempt                                            F_rf   F_fold  F_bb  NF dB
  =================================================  =====  ======  ====  =====
  quiet OTA, R_F 742 ohm                             2.52   0.29    2.06  6.87
  C_lag 1.2 pF and an input pair of 6 x 960/2 um     2.45   0.28    1.13  5.86
  loads at 0.2 V overdrive, R1 8 kohm, Cc 32 units   2.45   0.28    0.94  5.64
  =================================================  =====  ======  ====  =====

  The second attempt's OTA failed the model's IIP3 row (above), so the third
  is the design. The same runs at tt read 4.81, 4.22 and 4.26 dB, and the
  third meets the row at tt, ss_cold and ff_cold. Three more levers are
  side points of ``make tia_levers`` (*TIA noise levers*, schematic core,
  where the chosen design reads 5.50 dB at ss_hot): a 2.0 mA first stage
  reads 5.30 dB for 2.2 mW more at tt, which the power row can't carry;
  R_F of 1000 ohm reads 5.52 dB and takes the model's IIP3 to -14.7 dBm;
  C_lag removed reads 5.05 dB with 18.1 degrees of phase imbalance before
  mismatch. The row stays pending at ss_hot with its best figure.
  The harmonic-recombination baseband removes most of F_fold, and F_rf +
  F_bb reads 5.30 dB at ss_hot (3.83 dB at tt).

Gain segments
-------------

Both banks are split into three segments for the gain steps. Segment 0 (12
gmn and 2 gmp units) is always on, segment 1 (6 and 1) follows seg_en_0 and
segment 2 (6 and 1) follows seg_en_1, so 18 and 3 units stay on at -2.5 dB and
12 and 2 at -6 dB. Every bank unit is lnta_unit_sw, the unit inverter between
a header (pfet_01v8 from vdd to the pfet's source) and a footer
(nfet_01v8_lvt from the nfet's source to vss). The footer's gate is the
segment's enable and the header's gate its inverse, from an inverter of the
segment in the core. Segment 0 has its footers on vdd and its headers on vss,
so that every enabled unit has the same switches in series. A disabled unit
is off at both devices, and its drain stays on its bank's output with its
junction alone. The units of a segment share their two source nets.

We chose the header and footer over split gates, where each switchable
segment would get gates of its own with their own couplers and self-bias
resistors. The coupler of a disabled segment (0.625 pF a gmn unit) would then
go from rf to a gate held at a rail, about 7.5 pF on rf at -6 dB, which
breaks S11 in the reduced modes, and each segment would need two couplers and
two self-bias resistors.

==============================  ==================  ===========================================
Device                          Size                Why
==============================  ==================  ===========================================
footer                          120/0.15 um, nf 4   about 6 ohm in triode at tt, 0.5% of Gm
header                          300/0.15 um, nf 4   about 11 ohm at tt, 1.3% of Gm; a pfet in
                                                    triode has about 4.5 times an nfet's
                                                    resistance for its width
enable inverter                 24/12 um, nf 4      edges of 1.3 ns or less (10 to 90%) into
                                                    the seven header gates of a segment
==============================  ==================  ===========================================

The switches degenerate each device by gm R_on and add their own channel
noise. Their cost in full gain, from the same benches on the extracted core
before the segments (4970041) and with them, 20 mismatch samples for the
balance:

==========================  ======  ======  ======  ======
Figure                      tt              ss_hot
--------------------------  --------------  --------------
(full gain, extracted)      before  after   before  after
==========================  ======  ======  ======  ======
nf_db (rf_noise)            4.261   4.294   5.643   5.685
nf_rf_db (rf_noise)         2.875   2.884   3.888   3.894
Gm, mS (rf_ac)              53.59   52.76   38.39   37.75
S11 worst, dB (rf_ac)       -13.92  -14.06  -14.24  -14.53
gain imbalance worst, dB    0.154   0.105   0.526   0.634
phase imbalance worst, deg  15.62   15.99   18.16   18.67
==========================  ======  ======  ======  ======

Gm falls by 1.5% at tt and 1.6% at ss_hot, and the noise figure rises by
0.03 dB at tt (0.21 dB of margin left against 4.5 dB) and 0.04 dB at ss_hot,
where the row stays pending (5.68 dB). The switches make 0.27% of the output
noise at 960 MHz at tt and 0.31% at ss_hot (switches_noise_pct). The rest of
the rise is F_bb, which is referred to the source through the lower Gm. Over
all four corners the worst phase imbalance of the 20 samples is 19.8 degrees
(ss_cold) with the segments, against 19.3 degrees in the CI run before them.

In full gain the rows hold at every corner on the extracted core with the
segments (``signoff sim signoff/rx.toml BENCH`` at tt, ss_cold, ss_hot and
ff_cold, and ``make ir_drop`` for the drop rows), except the pending nf row
at ss_hot:

==========================  =======  =======  =======  =======
Figure (full gain)          tt       ss_cold  ss_hot   ff_cold
==========================  =======  =======  =======  =======
Gm, mS                      52.76    40.58    37.75    70.35
S11 worst, dB               -14.06   -16.24   -14.54   -11.49
nf_db                       4.29     3.95     5.68     3.29
phase imbalance worst, deg  15.99    19.77    18.67    13.45
gain imbalance worst, dB    0.105    0.516    0.634    0.144
blocker drop, dB            0.29     0.57     0.42     0.14
settling, us                0.96     1.02     0.95     0.84
power, mW                   32.99    17.72    22.99    48.88
ir_drop, mV                 1.77     0.98     1.55     1.83
rc_gm, mS                   45.54    32.84    31.22    63.43
==========================  =======  =======  =======  =======

The power row is judged at tt only. Am's loop keeps 140 degrees of phase
margin or more, the TIA's 60 and its common-mode loop's 77 at every corner
(loops). The model bench at tt reads an IIP3 of 2.3 dBm and agrees with the
transistors within 0.02 dB; it was not run at the other corners here.

Each mode switches as intended. rf_ac at tt on the extracted core with
``--at gain_code=0,1,2``, before the shunt loads below:

=========  ========  =========  ===========  ===============
gain_code  Gm, mS    step, dB   nominal, dB  S11 worst, dB
=========  ========  =========  ===========  ===============
0          52.76     0          0            -14.06
1          40.47     -2.30      -2.50        -14.20
2          27.60     -5.63      -6.02        -14.35
=========  ========  =========  ===========  ===============

These steps are 0.2 and 0.4 dB smaller than the unit counts give. A switched-off unit takes its output conductance
with it, so the units left on deliver a larger share of their current into
the mixer and TIA input. With N units of output resistance r_o into a load
Z_L, the current into the load scales as N r_o / (r_o + N Z_L), and from 24
to 12 units the gain rises by (r_o + 24 Z_L) / (r_o + 12 Z_L). A disabled
unit's gates, with their sources floating, also load the gate couplers less
(about 26 fF a unit against C_gn of 15 pF), which makes the steps smaller
again by up to about 0.15 dB.

Each switchable segment has a shunt load on each bank's output (out_n for
gmn, out_p for gmp) that is switched in only while the segment is off. A
load is a res_high_po pair, one resistor from the output to vdd through a
pfet_01v8 switch and one to vss through an nfet_01v8 switch. The pfet's gate
is the segment's enable and the nfet's gate its inverse from the segment's
inverter, so both switches are off in full gain. The pair's Thevenin voltage
is 0.86 V at tt, the units' trip point, so it moves no output's DC level and
no DC current flows while it is off. The switches sit at the rails, and in
full gain each output sees the poly and a switch drain behind it.

One unit's output resistance at its trip point is 4.44 kohm at tt (gds of
both devices from an .op of the schematic core), so six gmn units give
740 ohm. Held on, a load of exactly that size removed only half the step
error. The rest is most likely the gate couplers' part, which does not scale
with the output load. rf_ac at tt on the schematic core with
``--at gain_code=0,1,2``, with the first loads at about the multiples of the
gds value given:

================================  =========  =========
Load conductance                  step 1     step 2
================================  =========  =========
none                              -2.31 dB   -5.67 dB
1.0 times the units' gds          -2.41 dB   -5.85 dB
2.0 times                         -2.46 dB   -5.95 dB
2.2 times (first loads)           -2.51 dB   -6.04 dB
2.7 times                         -2.55 dB   -6.13 dB
nominal                           -2.50 dB   -6.02 dB
================================  =========  =========

The first loads were 2.2 times the units' conductance, which put both
held-on steps on their nominal sizes at tt. With the LO running they
overshot (see section Gain steps), because the running mixer shows each bank
output about twice the held-on impedance, so the loads move the steps about
twice as far. The row judges the running receiver, so the loads are now
1.55 times the units' gds. That factor makes the worst step errors at
ss_cold and ff_cold about equal with the LO running, and held on it leaves
the -6 dB step 0.13 dB short at tt (extracted core, table below).

===================  =============================  ===============================
Device               Size                           Why
===================  =============================  ===============================
gmn load resistors   2.85/6.69 um (to vdd) and      480 ohm with the switches, 1.55
                     2.85/6.26 um (to vss)          times the gds of six units; the
                                                    lengths set 0.86 V
gmn load switches    pfet 40/0.15 um, nfet 16/0.15  about 8% of the pair's
                     um, nf 4                       resistance; the pfet is 2.5
                                                    times the nfet
gmp load resistors   0.69/10.69 um and 0.69/10.04   2.86 kohm, 1.55 times one
                     um                             unit's gds
gmp load switches    pfet 9.6/0.15 um, nfet         about 5% of the pair's
                     4.8/0.15 um, nf 4              resistance, four fingers as
                                                    in the gmn switches
===================  =============================  ===============================

We kept the pair over three other forms. Keeping the disabled units running
into a dump node would hold both their output conductance and their gate
load, but it saves no current and puts a switch in each unit's RF path. A
resistor with a MIM capacitor to vss in series would draw no DC current, but
the capacitor must be several picofarads a segment to be small against 480
ohm at the bottom of the band. A switched capacitor on gate_n and gate_p for
the gate part would put switch junctions on the gate nets in full gain,
where the noise figure is made, so the output loads are oversized to cover
it instead.

Over the corners the poly and the units' gds do not track. A unit's output
resistance moves from 2.66 kohm at ff_cold to 7.95 kohm at ss_cold, while a
gmn pair only moves from 400 to 529 ohm, so the load is 1.1 times the units'
gds at ff_cold and 2.5 times at ss_cold, and the steps move by about 0.25 dB.
The resistances are from .op runs of the schematic core and of one pair at
each corner, the steps from rf_ac on the schematic core, held on:

=========  ===========  =========  =======  ==========  ==========
Corner     unit r_o     gmn pair   of gds   step 1, dB  step 2, dB
=========  ===========  =========  =======  ==========  ==========
tt         4.44 kohm    480 ohm    1.54     -2.46       -5.94
ss_cold    7.95 kohm    529 ohm    2.51     -2.53       -6.10
ss_hot     7.09 kohm    561 ohm    2.11     -2.51       -6.05
ff_cold    2.66 kohm    400 ohm    1.11     -2.42       -5.86
=========  ===========  =========  =======  ==========  ==========

A pair carries most current at ff_cold, 1.19 mA in the gmn loads, which is
0.42 mA/um of width. The kit's res_high_po model holds up to 0.5 mA/um. The
first loads carried 1.65 mA there (0.58 mA/um), and the 1.41 um cell, which
would have kept the new lengths short, would carry 0.84 mA/um, so the gmn
loads stay on the 2.85 um cell and the gmp loads on the 0.69 um cell
(0.29 mA/um). The load columns are 4.5 um longer than before, with their vss
stub moved down.

The loads cost little in full gain and some current in the reduced modes. On
the extracted core at tt (rf_ac with ``--at gain_code=0,1,2``):

=========  ===============  =============  ==========  =================
gain_code  Gm no loads, mS  Gm loads, mS   step, dB    S11 worst, dB
=========  ===============  =============  ==========  =================
0          52.76            52.57          0           -14.06
1          40.47            39.73          -2.43       -14.20
2          27.60            26.69          -5.89       -14.35
=========  ===============  =============  ==========  =================

Full-gain Gm falls by 0.37% at tt, from the switch drains, the poly and the
longer out_n and out_p buses. The buses run on under the left spines to the
loads, both to the same end, and ``make wiring`` gives out_p 91.1 fF and
out_n 256.9 fF, so the two still differ by 166 fF, as before the loads (see
Drawn core). While on, a gmn pair draws 0.94 mA and a gmp pair 0.16 mA at
tt (.op of the schematic core), so the core takes 12.75, 11.78 and 10.81 mA
in the three modes, where it would take about 10.7 and 8.6 mA without the
loads. With the resistance-extracted core (ir_drop at tt) the worst drop is
1.78 mV and rc_gm 45.39 mS, against 1.77 mV and 45.54 mS before the loads,
and rf_ac at ss_hot reads 37.57 mS in full gain (row 30 mS). The layout
passes DRC and LVS (``signoff run signoff/lnta_core.toml --only drc,lvs``).

In full gain rf_noise at tt on the extracted core reads nf_db 4.337 against
4.294 before the loads, and nf_rf_db 2.888 against 2.884. The rise is mostly
F_bb, referred to the source through the lower Gm, and 0.16 dB of margin is
left against 4.5 dB. In the reduced modes the loads make noise of their own,
counted with the segment switches (switches_noise_pct, same run with
``--at gain_code=0,1,2``):

=========  ========  ==========  ===================
gain_code  nf_db     nf_rf_db    switches and loads
=========  ========  ==========  ===================
0          4.337     2.888       0.30%
1          5.314     3.353       1.56%
2          7.159     4.252       4.79%
=========  ========  ==========  ===================

The first loads, at 2.2 times the gds, gave 5.403 and 7.425 dB in the two
reduced modes, with 2.02% and 6.36% from the switches and loads.

A load of the units' gds removed half the step error
  The first shunt loads were sized to the gds of the units they stand in
  for (740 ohm for six gmn units at tt). rf_ac on the schematic then gave
  steps of -2.41 and -5.85 dB, where the bare output conductance accounts
  for only about half of the 0.35 dB error at -6 dB. The loads were then
  made 2.2 times the gds, which covered the gate part as well, held on.

Loads set held on overshot with the LO running
  At 2.2 times the units' gds (341 ohm for a gmn pair at tt) the held-on
  steps sat within 0.03 dB of nominal at tt, but gain_step read the -6 dB
  step as -6.18 dB at tt and -6.45 dB at ss_cold, which left 0.07 dB of the
  row. With the LO running each bank output sees about twice the held-on
  load (the mixer's input is 27 ohm against 14 ohm at tt), so the loads'
  conductance moves the steps twice as far. From no loads to 2.2 times,
  gain_step's -6 dB step moved by 0.74 dB at tt and rf_ac's by 0.37 dB. The
  slow corners overshot most, because there the units' gds falls further
  than the poly's conductance. A factor of 1.0, which would have centred tt
  if the offset between the held-on and running steps stayed fixed, would by
  the slopes of these runs leave ff_cold about 0.35 dB short. The loads were
  resized to 1.55 times, the factor that moves the running steps by about
  0.2 dB on the slope at tt and so evens out ss_cold and ff_cold. The steps
  now read 0.17 dB over nominal at ss_cold and 0.19 dB under at ff_cold
  (section Gain steps).

Resistor ring tie across the end contacts
  The li strip that ties each load resistor's guard ring to the next ring
  first ran the whole column at 0.8 um from the centre. On the 2.85 um
  resistors that crosses the end contacts, and LVS found out_n shorted to
  vss. The strips now bridge only the gaps between the rings.

ir_drop refused the load's inner nets
  The testbench puts a capacitor on an inner net onto the supply that the
  net's switch holds it at in full gain. A load's switches are off in full
  gain, so it stopped at the capacitor between load_n0_dn and load_n1_dn.
  Such a net now follows the port at the other end of its resistor (out_n
  or out_p).

Transients four times slower with a header and footer on each unit
  With each switched unit's sources on nets of its own, no two units of a
  segment were parallel, the merged core kept 120 devices where it had 8,
  and rx_tran at tt ran out of its 20 minutes (the ramp start alone took 14
  minutes on the extracted core, and the schematic core did not finish).
  Merging the twin nets in ``make merged_core`` made the devices parallel,
  but sign-off refuses an extraction with fewer devices than the schematic.
  The units of a segment now share their source nets in the schematic and
  on metal2 buses in the layout, which is the same circuit while the units
  match, and the merged core has 32 devices. rx_tran at tt takes 11 minutes
  for both starts.

Stacked via3 and via4 lost in the layout
  Magic keeps only the last of via3 and via4 painted on one spot, and it
  does not paint via4 where metal5 is already drawn. The header line's vss
  tap, the upper C_lag bridge and one unit's header stacks under the right
  vdd spine lost their cuts, and LVS found the 14 always-on header gates on
  a net of their own. The via3 and via4 of each tap now sit side by side,
  and a via4 drawn after the spines clears the metal5 first. The via4 must
  also be 1.18 um across or more, or Magic writes no cut to the GDS.

Generator gate pads below the metal1 minimum area
  The kit's generator draws each gate contact with a metal1 pad of 0.067
  um2 (minimum 0.083). The units cover them with their metal1 gate straps,
  but the switches and inverters, contacted at one end, left the pads at the
  other end bare (120 DRC errors). Both ends now get a metal1 strap.

extresist writes killnode for the inner nets
  The resistance extraction splits every unlabelled net that carries
  current, the switches' inner nets now among them, and marks each with a
  killnode line, which rc_network did not read. The line names no node and
  is skipped.

Sign-off capacitors on inner nets
  ir_drop replaces extresist's capacitors with the sign-off extraction's,
  which were all between ports. The switched units add capacitors to their
  inner nets, which the resistance-extracted network names otherwise. Each
  such capacitor is now put on the supply that the net's switch holds it at
  in full gain (a footer's or an inverter's nfet to vss, a header to vdd),
  and one between two such nets is left out.

Magic's scaled numbers
  The extraction writes a large source perimeter as 5.33688k, which the
  finger merge could not read. It now takes the SPICE scale suffixes.

xschem exit status 10
  A symbol pin declared as an input where the schematic has an iopin makes
  xschem exit with status 10 and no message, although it writes the
  netlist. Every pin of lnta_unit_sw and lnta_core is inout, as the other
  symbols are.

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

Noise groups by instance name found nothing on the extracted core
  rf_noise grouped its noise sources by instance paths such as
  ``xcore.xam3``, which the extracted netlist renumbers. It now reads the
  run's own netlist, flattens it and classifies each device of lnta_core by
  its nets on the core's own ports (a MOS with its gate on rf is Am, on
  gate_n gmn, on gate_p gmp, the resistor from rf_fb to am_out Rf). The
  dummies make no noise, and a dummy share over 0.1% fails the run. On the
  schematic the new grouping gives the same shares as the old one on the
  same run.

A latched TIA passed the start-up row
  The second start of rx_tran was measured for settling only. A TIA held at
  vdd would settle at once to the wrong point. Each start must now end with
  both TIA output common modes within 30 mV of vcm, both starts are measured
  against the first start's final values, and the conversion gain printed is
  the lower of the two starts.

A missed row read as a failed sweep point
  ``signoff sim`` exits with an error when a row is missed, and the first
  ratio sweep marked such a point as failed, although its figures were
  measured. A point now fails only when its figures can't be read, and the
  rows that it misses are named in the table. ``signoff sim`` also judges
  rows that the specification limits to tt at every corner it runs, so the
  sweep leaves stretch rows and rows of other corners out of that column.

The core's resistance extraction ran out of time beside the receiver
  With the gain segments, the rx_tran and gain_step runs take 11 to 14
  minutes a corner, so ``make signoff`` runs the two configurations side by
  side rather than one after the other. In the first clean-clone CI run so
  made, the four ir_drop runs of signoff/lnta_core.toml shared the cores
  with the receiver's transients (and a make gain_modes record run at the
  lowest priority) and none finished within the bench's 12
  minutes, so its two rows had no value and the core's sign-off failed. The
  bench now has 30 minutes.

CI ran 39 minutes with the gain segments
  The clean-clone run of 7f57130 took 2330 s against the 30 minutes that CI
  aims at. signoff hands out as many slots as it is given cores and starts
  the benches in the order of the rows, so the eight rx_tran and gain_step
  runs (11 to 14 minutes a corner alone) held most of the eight slots while
  the short benches waited, and gain_step started last. The three planted
  faults share the slots between them, two each, so the TIA fault ran the
  model testbench's four corners two at a time, 458 s after the spec check.
  ``make signoff`` now gives each configuration twice the machine's cores
  (16 on 8), so that every bench shares the cores from the start and each
  fault gets five slots, and ``make check`` runs the tests beside the
  sign-off. The model testbench has 20 minutes and the two long transients
  40, because a run that shares the cores takes longer. The clean-clone run
  of 58e7d37 took 1560 s, with the receiver's spec check in 1311 s and its
  faults in 184 s.

CI ran 34 minutes once signoff/rx_hr.toml joined it
  The clean-clone run of a7d75ba took 2026 s. signoff/rx_hr.toml's benches
  take about 10 CPU-minutes, but at 16 slots beside the other two
  configurations about 40 runs shared the 8 cores, every run slowed (rx_tran
  took 1500 s a corner against 850 s, the tests 441 s against 151 s) and the
  receiver's spec check took 1747 s. rx_hr now runs on four slots.
  The clean-clone run of 63e464f then took 1919 s, still over the 30
  minutes. The receiver's spec check took 1638 s, because its fourth gain_step
  run waits for a free slot (rf_noise, rx_tran, model and the other three
  gain_step runs fill the sixteen) and then runs on alone at the end. Not fixed yet.

The truncation error still cut rx_tran's steps at the LO edges
  rx_tran's deck held that every step past the start was a 64th of the LO
  period. The time column of the clean-clone run of 56e2a20 shows 68 steps
  an LO period at tt, because the truncation error cut the five steps across
  each raised-cosine edge to 0.6 to 0.9 of a 64th, and 11% of the steps
  tried were rejected. At ss_hot and ff_cold the four slots of a period were
  not cut alike (66 and 69.5 steps a period, with unlike counts of short
  steps in the four quarters), and the image rejection read 54.3 and 39.3 dB
  against 83.5 dB at tt. rx_tran now raises trtol to 100, so the truncation
  error cuts no step, and it steps at a 48th of the period. ss_hot then
  reads 75.2 dB (section CI time).

Behavioural model
-----------------

The model testbench fits its blocks at each corner on the extracted core of
the same run (benches/model). Figures below name that testbench or the make
target that made them.

The LNTA's reference plane moved behind the output couplers
  The first fit took the LNTA with all its couplers, shorted at the mixer
  inputs (a first version of the model testbench at tt). There the n side
  carried a phase lead (about 5 degrees at 960 MHz), which no pair of real
  poles can give, and its output admittance
  held the 20 pF coupler in series with C_lag. rx_couplers is now two halves
  of the same circuit, and the LNTA is fitted between them, with its core
  outputs held at RF through ideal 1 uF DC blocks, because the banks
  self-bias through their outputs. The response per side is then the
  antenna coupler's high-pass times one pole, and the output couplers are
  the kit's own MIMs in the assembled model. The fit is within 0.06 to
  0.20 dB over the band and gm_error_db is 0.05 to 0.09 dB.

Model IIP3 2.2 dB above the transistors
  With the LNTA's cubic from its short-circuit compression and the TIA's
  from its own two-tone run, the model gave -2.0 dBm at tt against -4.2 dBm
  from ``make twotone`` at the same level. ``make model_diagnosis`` places
  the difference, with two tones at -30 dBm each at tt on the extracted
  core. The LNTA alone, its outputs held at RF, gives -1.4 dBm, as its
  compression fit predicts, so the cubic and the memoryless form hold. The
  held-on receiver's mixer current gives -2.3 dBm, and -1.8 dBm with linear
  28.4 ohm resistors in place of the I switches. The switches and the
  LNTA's own output swing into its real load therefore cost about 0.9 dB,
  and the TIA (IM3 75 dB under the tones at this level) almost nothing. The
  mixer model now carries a cubic of its input current, fitted from the
  LNTA driving the held-on mixer at the same source levels (mixer_tran), and
  the model reads -3.0 dBm at tt. The remaining 1.3 to 1.4 dB is the
  commutated mixer. With the LO running the mixer's input at LO + 1 MHz
  reads 45 ohm against 28 ohm held on, so the LNTA outputs swing about
  1.6 times as far, and the model does not commutate its mixer. With the
  120 um switches of the supply-network work the same runs give -2.0 dBm for
  the LNTA alone, -2.6 dBm held on and -2.5 dBm with linear 14.2 ohm
  resistors, and the mixer's input reads 27 ohm with the LO running against
  14 ohm held on. The model then reads -3.1 dBm against the transistors'
  -4.4 dBm at tt.

The TIA's fitted C_F is an effective pole
  The TIA's transimpedance is fitted on its magnitude up to 1.5 MHz. The
  OTA's second pole lifts the closed-loop magnitude near the C_F pole, so
  the fitted pole sits at 7.9 MHz at tt (41 pF per side) where the drawn C_F
  gives 4 MHz (80 pF). The model's conversion gain at LO + 1 MHz then stays
  within 0.3 dB of rx_tran's at every corner (``make model_check``).

An output-stage slip in the TIA could not fail the IIP3 row
  The TIA keeps its IM3 70 dB or more under the tones at the levels of the
  model's two-tone run, and the LNTA sets the receiver's IIP3, so a fault
  in the TIA must raise the TIA's cubic about forty times without breaking
  it. In a patched copy at tt (model testbench), the class-AB pull-ups M7
  at mult=12 instead of 32 raised the cubic seven times and left the IIP3
  above -10 dBm. At mult=3, or with the mirror diodes M9 at mult=12, the
  outputs lost their operating point (input resistance 0.5 to 1 kohm,
  conversion gain 0.5 to 16 dB), so the row failed for a reason other than
  linearity. The planted fault is the feedback resistors at a tenth of
  their width. The TIA works, its gain rises 11.7 dB, and the model's IIP3
  falls to -12.1 to -14.6 dBm over the corners (faults check of
  ``signoff run signoff/rx.toml``).

The TIA cubic is fitted through the running mixer's resistance
  With the LO running, the mix nodes' switched capacitance sits across each
  TIA's inputs, about 0.5 kohm differential from the running noise gain
  (1 + 2 R_F/R = 3.93 at 1 MHz, tt), while the TIA block run drove the TIA
  from ideal current sources with only C_sh at its inputs. The loop gain at
  1 MHz is then more than twice that in the receiver, and the fitted cubic
  came out expansive. tia_tran now feeds its tones through a
  res_high_po strip across the inputs (w 5.73 um, l 7.8 um, about 500 ohm at
  tt), as the source resistance of the drive. The tones are 0.25, 0.5, 0.75
  and 1 times the current per tone that the model's judged level of
  -30 dBm gives a channel (225 uA at tt, tia_tone_ua), as lnta_rx_hr's
  model already did, so the fit ends at the judged swing. The fitted cubic
  turns compressive, and the model comes down by about 7 dB:

  ====================  ==================  ==================  ==================
  Corner                tia_c3_per_v2       iip3_dbm (model)    transistors,
                        before, after       before, after       -30 dBm a tone
  ====================  ==================  ==================  ==================
  tt                    +0.0146, -0.0172    +2.18, -5.04        -5.95
  ss_hot                not rerun, -0.0263  -0.02, -5.96        -7.65
  ====================  ==================  ==================  ==================

  The figures after come from ``signoff sim signoff/rx.toml model --corner
  tt,ss_hot -j 2`` on 2b0445e, the tt figures before from the same call at
  tt on fe9c0af, and the ss_hot figure before from the model bench of the
  fifth design-review round. The transistors are the two-tone records of
  section Linearity records at the judged level (extracted core). The
  model is 0.9 dB high at tt and 1.7 dB high at ss_hot, and 3.9 dB high at
  ss_cold (section Linearity records). gm_error_db (0.019
  at both) and the conversion gain (30.82 dB at tt, 30.83 before) do not
  move, because the small-signal fit is unchanged. The planted fault
  tia_feedback_width still fails the row, with -16.9 dBm at tt (a hand run
  of the bench command on a copy of the tt run folder with the patch
  applied). The bench command takes 34 s of CPU at tt, against 41 s
  before, because four tone runs of the TIA replace six (hand runs of
  copies of the tt run folders of both calls, user plus system time).

The rest of the gap is the running mixer's own effect on the TIA
  Against the transistors the missing part is mostly in quadrature. The IM3
  products over the tones that make them, S1^2 conj(S2), read
  -0.0094 - 0.0085j (lower) and -0.0115 - 0.0098j (upper) on the
  transistors at ss_hot and -30 dBm (wanted sideband), and -0.0105 on the
  model, of which the LNTA and the mixer cubic give -0.0054. Hand runs at
  ss_hot on copies of the model run folder placed the rest:

  - The LNTA driving the mixer with its LO running, tone at LO + 40 MHz
    into ideal TIA inputs, compresses like the held-on mixer (c3 of -24.5
    against -24.1 1/V^2, mixer cubic -2905 against -2577 1/A^2), and moves
    the model by 0.04 dB. A 13 ohm series resistor at each held-on mixer
    output, for the running mixer's higher input resistance, moves it by
    0.18 dB. So the RF path is not where the gap is.
  - The TIA's own IM3, written as (3/4)(c3 + j w d3) over its output tones,
    is about -0.008 - 0.018j (lower) and -0.014 - 0.025j (upper) with the
    500 ohm strip. A smaller strip raises only the real part (250, 150 and
    100 ohm give up to -0.045 - 0.014j at the upper product), and a ring of
    four 500 ohm resistors between the I and Q inputs, as the mix nodes
    visit them, gives the same as the strip.
  - Both TIAs behind the running mixer_quad, with the LNTA replaced by a
    Norton current at its outputs and its fitted output admittance, give
    -0.011 - 0.050j and -0.025 - 0.059j (7 CPU-minutes for 6.4 us). With
    the same currents put in at baseband and the mixer still running, they
    give -0.003 - 0.028j and -0.011 - 0.042j.

  The running mixer therefore loads the TIA in a way that a resistor
  network can't stand in for, most likely because the commutated mixer
  couples I and Q in a way that no reciprocal network does, and the chopped
  RF current adds to it. A
  c3+d3 fit of the strip run (fit_tia_distortion) reads -4.5 dBm at ss_hot,
  because it puts the TIA's products in quadrature with the LNTA's, so
  lnta_rx's model keeps the magnitude fit. A fit through the running mixer
  itself needs a 5 us window for the 200 kHz tone spacing, about 7
  CPU-minutes a level, which the model bench's CI budget can't carry.

gm/T sensor
-----------

gm_sense tells the logic whether the bank units are weak, from the gm/T of a
replica of the unit, and gain_control takes its decision into the trim
register at reset release and at each retrim strobe. Figures are from the
gm_sense testbench on the schematic: ``signoff sim signoff/rx.toml gm_sense``
for the rows and their mismatch samples, ``make gm_sense_points`` for the
sixteen points of the trim table and ``make gm_sense_budget`` for the error
budget.

Two replica units with input tied to output set ``trip``, the units' own trip
point. Array xh (four units) has its gates 0.1 (vdd - trip) above trip and
array xl (four units) 0.1 trip below it, both from resistor dividers, so the
two gates are 0.1 vdd apart. Copies of one PTAT current push Isrc into
out_high and pull Isnk out of out_low. Near balance each array works into its
own output resistance, so out_high - out_low is about (Isrc + Isnk minus the
arrays' current difference) over the arrays' output conductance, and the
comparator raises weak while out_high is above out_low, that is while gm
times 0.1 vdd falls short of the injections. The even-order part of the
arrays' current leaves the difference, and so does the trip units' own
mismatch, which moves both arrays alike. The comparator sees about 16 mV for
each percent of imbalance, so its 3.4 mV offset at one sigma is about 0.2%.
Every device is a replica unit or one of the kit's, and all of them are off
with sense_en low, weak then held low by the comparator.

The PTAT core puts (kT/q) ln 24 across Rp, with Q1 of 4 pnp carrying three
times the current of Q2 of 32, and an OTA holds the two emitters together.
Isrc and Isnk are 15.4 times the current in Rp, through nfet mirrors so that
the OTA drives only the core's own pfet gates.

Threshold
  The sensor trips at 7.64 uS/K a unit at tt, 1.8 V and 27 C, in the gm/T of
  the unit bench's device pair. The step is a ratio of strips of one
  resistor, so no corner moves it, and the threshold follows 1/(Rp vdd). A
  step of ib times a strip of the same resistor would double the resistor's
  corner rather than cancel it, because gm times the step is compared with
  dVbe/Rp and the reading would go with the resistance squared. At the slow
  corners (res high, +14%) the reading therefore rises by 14%, away from the
  trim, and at the fast ones (res low, -15%) it falls, towards the trim. Their
  supplies take part of it back, because 1.7 V reads 6% low and 1.9 V 6%
  high. The threshold reads 6.76 uS/K at ss_hot and 9.00 uS/K at ff_cold.
  res_high_po's own temperature coefficient lowers it by about 3% from 27 to
  85 C. The bias reference sets only the OTA's and the comparator's currents:
  ib at 18 and 22 uA moves the reading by +0.08 and -0.07%.

The error budget at tt, each part's mismatch alone on copies of the 20
samples, as 3 sigma of the reading (``make gm_sense_budget``):

========================================================  =======
Part                                                      3 sigma
========================================================  =======
replica arrays                                            3.20%
PTAT pfets, OTA loads and comparator pair (pfet lvt)      2.76%
OTA input pair (nfet lvt)                                 1.48%
nfet mirrors and comparator load                          1.20%
step dividers and Rp                                      0.92%
pfet mirror and bias                                      0.83%
PTAT pnp                                                  0.15%
root sum of squares                                       4.80%
every part at once, the same 20 samples                   4.19%
========================================================  =======

The row gm_sense_spread judges the last line (sigma/mean 1.40% against
3.33%). Over the 20 samples the margin reads +24.3 to +30.1% at tt, -14.0 to
-9.3% at ss_hot and -11.2 to -6.8% at tt, 1.7 V and 85 C, so tt never trims
and both others always do.

The sixteen points (``make gm_sense_points``, nominal). The margin is the
arrays' current over the injections, less one, and the threshold column is
the unit's gm/T at which the sensor would trip at that point:

==========  ===========  =========  =======  ====  ==========  ========
Point       Unit gm/T    Reading    Margin   weak  Threshold   Settling
            uS/K         uS/K       %              uS/K        ns
==========  ===========  =========  =======  ====  ==========  ========
ff_cold     17.23        14.62      +91.4    0     9.00        82
ff_35       11.50        10.24      +34.0    0     8.58        109
fs_27       9.94         9.91       +29.7    0     7.66        107
tt          9.74         9.74       +27.5    0     7.64        100
ss_cold     9.48         9.84       +28.8    0     7.36        94
tt_1v75     9.33         9.10       +19.1    0     7.83        105
sf_27       9.31         9.30       +21.7    0     7.65        100
tt_40       9.20         9.28       +21.4    0     7.58        106
ff_85       9.18         8.46       +10.7    0     8.29        138
fs_1v7      9.13         8.65       +13.3    0     8.06        118
tt_1v7      8.89         8.45       +10.7    0     8.03        110
sf_1v7      8.41         8.00       +4.7     0     8.04        111
tt_85       7.64         7.94       +3.9     0     7.35        132
ss_27       7.34         7.97       +4.4     0     7.03        197
tt_1v7_85   7.06         6.98       -8.7     1     7.74        73
ss_hot      5.99         6.76       -11.5    1     6.76        183
==========  ===========  =========  =======  ====  ==========  ========

ff at 85 C and tt at 1.7 V and 85 C bound the threshold from both sides with
+10.7 and -8.7%, about twice the 4.2% of mismatch at 3 sigma, and the
threshold's resistor and supply dependence is what keeps them that close.
tt at 85 C, ss at 27 C and sf at 1.7 V land within 4.7% above their own
thresholds and do not trim. They meet the nf row on lnta_rx_hr untrimmed,
and on lnta_rx they miss it in the architecture's table, so the trim map
lists them.

With sense_en high the sensor draws 4.40 mA at tt (2.37 mA at ss_cold, 6.77
mA at ff at 85 C), most of it the ten replica units' crowbar current and the
two injections, for the 12 cycles of a window. With sense_en low it draws
leakage only, 7.4 nA at tt and 2.0 uA at ff at 85 C, and bias_mirror's ib_s
conducts nothing, because the sensor's bias switch leaves the pin floating.
weak settles 73 to 197 ns after sense_en rises at the sixteen points and
within 189 ns in every mismatch sample, and the window gives the
synchroniser's sample 10 cycles (385 ns).

A pfet bias switch starved the sensor
  The first bias switch was a pfet between the sensor's pbias diode and the
  ib pin. The diode sits at 0.4 to 0.75 V, so the pfet's gate drive was no
  more than that, and ib ran at 0.7 uA instead of 20 uA. The OTA's tail then
  had 2.6 uA, and the PTAT loop took over a microsecond to settle. An nfet
  switch with its gate at en now carries the full 20 uA.

The PTAT sources left the OTA no output range at 1.7 V
  With pfet_01v8 sources the core's gate line sat near 0.4 V at ss_cold,
  under the OTA's lowest output, and the loop lost hold: 58 mV between the
  emitters at ss_cold and 18 mV at sf at 1.7 V, both reading weak. The
  sources are pfet_01v8_lvt units, whose gate sits at 0.80 V at ss_cold and
  1.10 V at ff_cold.

The lvt sources' matching at L 2
  With lvt units of 37/2 the PTAT sources, the OTA's loads and the
  comparator's pair took 3.79% of the reading at 3 sigma, more than the
  replica arrays, and all parts together 4.77%. At L 3 (56/3) with the OTA's
  tail doubled to 160 uA, so that the loop keeps its speed under the larger
  gates, they take 2.76% and all parts 4.19%, while the slowest settling
  among the sixteen points stays near 200 ns.

The OTA's load set a 5 mV offset
  With pfet_01v8 loads the OTA's mirror node sat 0.19 V from its output, and
  the emitters stood 5 mV apart at tt. With lvt loads the mirror node sits
  within 60 mV of the gate line, and the emitters stand 0.4 mV apart.

A DC sweep of the reading found a second state
  The reading was first a DC sweep of the test current between out_high and
  out_low. Started at -1 mA, the sweep held a solution with the PTAT loop at
  full current and the comparator's inputs apart at every point, while an
  operating point at the same current gave the normal state. The reading now
  comes from a transient ramp of the test current after the window, which
  keeps the state it starts in. In a copy of the bench's tt run, 2 mA pulled
  from the gate line for 20 ns inside the window took it to -0.65 V, and the
  loop came back to its current with weak still low.

The points off the locked corners
  An ``.if`` around an include of another process's parameters stopped the
  deck, so benches/gm_sense_points.toml adds the twelve other points as
  corners of its own on top of signoff/rx.toml, each with the passive corner
  that its process takes at the locked corners.

Leakage at ff and 85 C over the first idle limit
  The idle row first allowed 1 uA. ff at 85 C reads 2.0 uA, nearly all of it
  the lvt footers of the ten replica units, which are those of the bank
  units, so the row now allows 5 uA, a thousandth of the current with
  sense_en high.

Gain-step logic
---------------

The co-simulated logic never moved without a timescale
  In a first d_cosim deck with simulation="ivlng", both outputs of
  gain_control_cosim stayed low, and so did those of a plain wire-through
  module. With no timescale Icarus counts time in seconds, and the
  nanosecond steps of ngspice never reached it. Both RTL files now set
  ``timescale 1ns / 1ps``, after which the wrapper loaded code 2 and gave
  seg_en 00 at the next edge in the same deck.

d_cosim takes its node lists most significant bit first
  The same wire-through module showed that the first node of each list is
  the top bit of the vector. An instance of the wrapper therefore lists
  [weak retrim gain_code_1 gain_code_0 load rst_n clk] and [trim sense_en
  seg_en_1 seg_en_0]. The trim groups' enables and load enables were taken
  out of gain_control with the twin groups, so trim is its only trim output.

weak is a SystemVerilog keyword
  Icarus and slang both refused ``input logic weak``, because weak is a
  property operator in SystemVerilog 2009 and later. The port is the escaped
  identifier ``\weak``, which is the plain name weak in the netlist and the
  SDC, and the testbenches connect a signal of their own to it.

$isunknown on a concatenation
  In Icarus, ``$isunknown`` of the concatenated enables reported every check
  unknown while each printed as 0 or 1. The testbenches test the reduction
  XOR of the concatenation against x instead.

Which trim fault the testbench catches
  Of the two planted faults the plan names, the one kept takes weak into trim
  past both synchroniser flops. The testbench moves weak on the falling edge
  after the window's edge N-2 and after its edge N-3, and expects trim to
  read weak as it stood at edge N-2, so the fault reads the other level in
  both cases (2 failed checks). A trim that follows weak continuously is
  caught as well, by the check that trim moves only on a window's last edge
  (52 failed checks), but that fault skips the register rather than the
  synchroniser.

The conb_1 padding wants master names
  Given the lib cells from ``get_lib_cells``, ``set_placement_padding
  -masters`` matched nothing, and the detailed placement of the first flow
  run stopped at DPL-0039. flow/gain_control/padding.tcl names the master
  ``sky130_fd_sc_hd__conb_1`` itself. The synchroniser's constant input
  needs that tie cell.

Gain steps
----------

gain_step runs lnta_rx with the LO running and gain_control co-simulated in
Icarus, and steps full gain, -6 dB, -2.5 dB and full gain again. Figures are
from ``signoff sim signoff/rx.toml gain_step`` at tt on the extracted core,
unless an entry says otherwise.

XSPICE devices lowered trtol for the whole receiver
  ngspice sets trtol to 1 for the whole circuit once it holds any XSPICE A
  device, here the bridges and d_cosim, while every other bench runs at the
  default of 7. The run log says so ("Reducing trtol to 1 for xspice 'A'
  devices"). ``set xtrtol=7`` before the transient kept the default, so
  gain_step took its time steps as rx_tran did. It is now 100, as rx_tran's
  trtol is (Time step of gain_step).

Slow start with the LO held low at the operating point
  With every LO phase low at t = 0, all mixer switches are off at the
  operating point and the mixer side of the output couplers sits at 0.15 V.
  The LNTA outputs then started 15 mV from their running level and took
  about 0.8 us to come within 1 mV (means over 500 ns windows, schematic).
  The bench writes each LO phase as its low part, so all four are high at
  the operating point, and the outputs start within 1 mV of their running
  level. The phases overlap only in the first LO period.

Step sizes move with the baseband frequency
  A first gain_step put the tone 4 MHz above the LO, so that a whole period
  fitted a 250 ns window. On the schematic it read the -6 dB step as
  -5.29 dB, where rf_ac gives -5.67 dB of held-on Gm. The likely cause is
  that the running mixer shows each bank the TIA input impedance, which
  rises with frequency as the OTA's loop gain falls. The bank's own output
  conductance then takes a larger share of its current in full gain than in
  the reduced modes, where it is smaller, so the steps shrink. The bench
  went back to rx_tran's 1 MHz. Its
  post script fits the tone and a DC level to windows of half a period
  (500 ns), which reads the wanted sideband as a whole period does, with any
  baseband offset and the image left out, and keeps the record at 5.2 us.

The -6 dB step missed its row by 0.08 dB at tt before the shunt loads
  gain_step read the steps as -5.44, +3.24 and +2.20 dB against -6.02,
  +3.52 and +2.50 dB, and full gain as 31.05 dB (rx_tran gives 31.22 dB at
  tt). Held on, rf_ac gave Gm of 52.76, 40.47 and 27.60 mS at tt, steps of
  -2.30 and -5.63 dB. A switched-off unit takes its output conductance with
  it, so the units left on deliver a larger share of their current to the
  mixer and the steps come out smaller than the unit counts. The shunt loads
  of section Gain segments fix it.

With the shunt loads at 1.55 times the units' gds, gain_step on the
extracted core gives the steps below, one run a corner
(``signoff sim signoff/rx.toml gain_step --corner CORNER --out
build/gs_CORNER``). The last column is the worst error of the first loads,
at 2.2 times, from the same bench:

=========  =============  ======  ======  ======  ===========  ========  ===========
Corner     full gain, dB  step 1  step 2  step 3  worst error  settling  at 2.2 times
=========  =============  ======  ======  ======  ===========  ========  ===========
tt         31.04          -5.97   +3.51   +2.47   0.05 dB      0.62 us   0.16 dB
ss_hot     29.45          -6.16   +3.61   +2.55   0.14 dB      0.75 us   0.38 dB
ss_cold    29.49          -6.19   +3.63   +2.56   0.17 dB      0.68 us   0.43 dB
ff_cold    31.81          -5.83   +3.43   +2.38   0.19 dB      0.65 us   0.03 dB
nominal                   -6.02   +3.52   +2.50
=========  =============  ======  ======  ======  ===========  ========  ===========

The slow corners overshoot and ff_cold falls short, by 0.17 and 0.19 dB,
so the worst error is balanced within 0.02 dB and 0.31 dB of the row is
left. The steps can't be closer at every corner with a fixed poly load,
because the units' gds and the poly's conductance move apart over the
corners (section Gain segments). Full gain is as before within 0.01 dB.

Settling and wall time
  The settling is counted from the enable edge at the seg_en pins to the end
  of the first 500 ns window after which every window stays within 0.1 dB of
  the mode's last and every level (am_out, out_p, out_n and the TIA output
  common modes) within 10 mV. With the loads at 1.55 times it reads 0.58 to
  0.63 us at tt, 0.66 to 0.75 us at ss_hot, 0.60 to 0.68 us at ss_cold and
  0.50 to 0.65 us at ff_cold, the 500 ns window included. Each mode dwells
  1.3 us, so a reading above 0.8 us would fail the run rather than pass. The
  5.2 us record takes 10.6 minutes at tt and 12.6 minutes at ss_cold on the
  extracted core, extraction included, and did not finish in 20 minutes on
  the schematic, whose bank units are separate instances.

Time step of gain_step
  The bench takes a maximum step of 100 ps, as clocked_noise_gain does. Run
  again at 50 ps (``--at max_step=50p``, tt, extracted core), the steps read
  -5.430, +3.229 and +2.197 dB against -5.439, +3.243 and +2.198 dB, the
  full-gain conversion gain 31.074 against 31.048 dB and the worst settling
  0.597 against 0.594 us. The 50 ps run took 11.8 minutes against 10.6,
  so the maximum step sets few of the time points.

  The truncation error set them. At xtrtol 7 the run took 67 time points an
  LO period, most of them 5 to 10 ps apart, and rejected a seventh of the
  steps it tried. At xtrtol 100 the truncation error cuts no step, the
  breakpoints and the 100 ps set the grid (43 points a period), and the run
  uses about 40% less CPU time. The figures stay within 0.007 dB and
  0.001 us at tt and within 0.014 dB and 0.006 us at ss_hot (section CI
  time).

Linearity records
-----------------

Both records run the whole receiver with the LO running as in rx_tran
(four-phase 25% LO at 960 MHz, 50 ps edges, 25 ohm drivers), from a steady
supply and the operating point. The core is the extracted layout with its
fingers merged, and the mixer, TIAs and bias mirror are schematics. Each input
level is a run of its own, three at a time, and the sweep is measured from the
run folders by ``receiver_measure.linearity``. Levels are the available power
of one tone from the 50 ohm source, read from the source's own open-circuit
voltage, and the baseband outputs are combined as the wanted sideband
V_I - j V_Q. A run counts only if the same window taken 0.5 us earlier gives
the same fundamentals within 0.05 dB (and the same IM3 within 0.3 dB). No row
judges these records.

Two-tone intercept at tt
  ``make twotone`` drives two equal tones at LO + 1.0 and LO + 1.2 MHz for
  7 us and measures the last 5 us, which holds whole periods of the 200 kHz
  spacing and of the LO. Both TIA output common modes must end within 30 mV
  of vcm. From the run of ``make twotone`` at tt (build/signoff/rx.sim.twotone,
  extracted core with the schematic mixer and TIAs):

  ===========  =======  ===========  ============  ============  =============
  Tone, dBm    Gain dB  IM3 low dBc  IM3 high dBc  IIP3 low dBm  IIP3 high dBm
  ===========  =======  ===========  ============  ============  =============
  -35          26.93    -61.48       -61.29        -4.26         -4.35
  -30          26.88    -51.75       -51.56        -4.12         -4.22
  -25          26.74    -41.51       -41.29        -4.25         -4.36
  ===========  =======  ===========  ============  ============  =============

  The low product is 2 f1 - f2 (LO + 0.8 MHz) and the high one 2 f2 - f1
  (LO + 1.4 MHz). They rise 2.98 dB/dB over the three levels, so the levels
  are in the third-order region. The high side is the worse one at every
  level, and the lowest of the three, -4.4 dBm, is the transistors' IIP3 at
  tt. These figures are from the core with 15 Am units and the 120 um mixer
  switches; the first drawn receiver gave -4.3 dBm. The specification's -10 dBm row is judged on the behavioural
  model at every corner. A corner of the transistors costs about 23
  CPU-minutes at tt (three runs of 7.5 minutes), and the other corners are
  in the entry Two-tone intercept at every corner below.

  With the quiet TIA the conversion gain is 31.2 dB, and at -25 dBm the IM3
  products rose 3.44 dB/dB from -30 dBm, so ``make twotone`` refused the
  default levels (the TIA outputs swing 0.6 V differential a tone there). At
  -40, -35 and -30 dBm (``make twotone TWOTONE_LEVELS=-40,-35,-30``):

  ===========  =======  ===========  ============  ============  =============
  Tone, dBm    Gain dB  IM3 low dBc  IM3 high dBc  IIP3 low dBm  IIP3 high dBm
  ===========  =======  ===========  ============  ============  =============
  -40          31.22    -69.39       -67.75        -5.30         -6.13
  -35          31.20    -60.11       -58.30        -4.95         -5.85
  -30          31.16    -50.03       -48.09        -4.99         -5.95
  ===========  =======  ===========  ============  ============  =============

  The products rise 2.93 and 2.96 dB/dB, and the transistors' IIP3 at tt is
  -6.1 dBm, 1.7 dB under the previous TIA's -4.4 dBm. The previous TIA's
  R_F of 498 ohm put 3.5 dB less swing on its outputs for the same input.

Behavioural model against the transistors
  The model's two-tone run at tt sits beside the transistors' figure. Both
  come from ``make twotone``, which also reruns the model testbench at tt
  and draws doc/twotone.png:

  ==============================================================  =======  =========
  Source                                                          Corner   IIP3, dBm
  ==============================================================  =======  =========
  Extracted core, schematic mixer and TIAs (``make twotone``)     tt       -4.4
  Behavioural model, fitted at tt (model testbench, -30 dBm)      tt       -3.1
  ==============================================================  =======  =========

  The model reads 1.2 dB high. Most of the rest is the commutated mixer,
  which the model does not carry (see Behavioural model below).

Model IIP3 8.6 dB above the transistors with the quiet TIA
  With the quiet TIA, ``make twotone`` gives -6.1 dBm on the transistors and
  2.4 dBm on the model at tt. The fitted TIA cubic is expansive
  (+0.015 1/V^2 at tt, +0.005 to +0.044 over the corners), so in the model
  it partly cancels the LNTA's compressive cubic, and the model reads above
  the LNTA's own -1.9 dBm. The TIA's fit also finds no C_F pole below
  1.5 MHz (tia_cf_pf is 0), because the OTA's second pole lifts the
  closed-loop magnitude there. The TIA block run drives the TIA from ideal
  current sources, while in the receiver each TIA input sees the running
  mixer's 0.5 kohm or so, which lowers the loop gain at 1 MHz and raises its
  distortion. The model's agreement row judges Gm at 960 MHz, which it
  still holds (0.01 dB), and its conversion gain stays within 0.3 dB of
  rx_tran's. The IIP3 row passes on the model at every corner, and the
  transistors meet it at tt with 3.9 dB to spare. The TIA cubic is now
  fitted through a strip for the running mixer's resistance (section
  Behavioural model, entry The TIA cubic is fitted through the running
  mixer's resistance), and the entry Two-tone intercept at every corner
  below sets the two side by side.

In-band compression at ff_cold
  ``make compression`` drives one tone at LO + 1 MHz at a fixed list of
  levels from -40 to -8 dBm, 3 us each, and measures the last 1 us. ff_cold
  is the corner with the largest conversion gain. The 1 dB point is
  interpolated between the two levels around the first gain that is 1 dB
  under the gain at -40 dBm. The swing of an output is its peak about its own
  mean over the window. From the run of ``make compression`` at ff_cold
  (build/signoff/rx.sim.compression, extracted core with the schematic mixer
  and TIAs):

  =========  =======  ==========  ==============  ========  ========  ==========
  Tone, dBm  Gain dB  Swing, V    Differential,   To vdd,   To vss,   Common
                      per side    V               V         V         mode, mV
  =========  =======  ==========  ==============  ========  ========  ==========
  -40        27.92    0.037       0.068           1.230     0.598     0.3
  -24        27.88    0.221       0.428           1.038     0.429     7.3
  -20        27.80    0.351       0.673           0.898     0.325     17.9
  -18        27.73    0.442       0.840           0.797     0.259     28.0
  -16        27.59    0.559       1.040           0.661     0.195     46.1
  -14        27.33    0.711       1.265           0.474     0.158     82.3
  -12        26.75    0.809       1.440           0.331     0.126     128.1
  -10        25.39    0.810       1.468           0.303     0.121     153.2
  -8         23.60    0.814       1.481           0.285     0.123     168.2
  =========  =======  ==========  ==============  ========  ========  ==========

  The input P1dB is -12.6 dBm, with 15 Am units and the 120 um mixer
  switches (the first drawn receiver gave -12.5 dBm). At that point each TIA
  output swings 0.78 V peak about its mean and 1.39 V peak differential, and
  comes within 0.14 V of vss and 0.37 V of vdd. The swing is not symmetric.
  The bottom of each output flattens at 0.12 to 0.13 V, about 0.5 V under
  vcm (0.633 V), while the top still keeps 0.29 V from vdd at -8 dBm, and
  the mean of each output rises above vcm by the 1 dB point. So the
  pull-down half of the class-AB output compresses first, near the 0.45 V
  below the VDD/3 common mode that the swing budget allowed. The P1dB is
  7.4 dB above the -20 dBm that an IIP3 of -10 dBm implies. The sweep costs
  about 33 CPU-minutes (nine runs of 3.6 minutes).

  With the quiet TIA (R_F 742 ohm) the same levels give:

  =========  =======  ==========  ==============  ========  ========  ==========
  Tone, dBm  Gain dB  Swing, V    Differential,   To vdd,   To vss,   Common
                      per side    V               V         V         mode, mV
  =========  =======  ==========  ==============  ========  ========  ==========
  -40        31.99    0.057       0.109           1.207     0.580     3.3
  -24        31.94    0.350       0.685           0.905     0.306     12.6
  -20        31.85    0.564       1.069           0.671     0.155     32.8
  -18        31.70    0.732       1.314           0.464     0.115     70.7
  -16        31.34    0.891       1.564           0.243     0.080     132.8
  -14        30.21    0.893       1.619           0.210     0.049     163.9
  -12        28.64    0.883       1.632           0.201     0.038     183.6
  -10        26.74    0.884       1.640           0.192     0.034     191.6
  -8         24.67    0.889       1.647           0.186     0.031     192.4
  =========  =======  ==========  ==============  ========  ========  ==========

  The input P1dB is -15.4 dBm, 2.8 dB under the previous TIA's, and each
  output then swings 0.89 V about its mean, within 0.07 V of vss and 0.23 V
  of vdd. The 1.5 times larger R_F takes the outputs to the same swing at a
  3.5 dB lower input, so this is the linearity that the noise lever R_F
  cost. It stays 4.6 dB above the -20 dBm that an IIP3 of -10 dBm implies.

Two-tone intercept at every corner
  ``make twotone_transistors CORNER=...`` runs the transistors' two-tone
  at one corner. The levels are now -35, -32.5 and -30 dBm, because the
  products leave the third-order region at both ends at some corner. At
  ss_hot (levels -40, -35 and -30 dBm) the -40 dBm products, about 70 uV,
  sat 2.8 dB above the cube law of the other two, the slope over the three
  levels read 2.70 and 2.77 dB/dB, and the post refused them. The record at
  ss_hot takes the -35 and -30 dBm runs, whose products rise 2.97 dB/dB
  (the post run on those two folders). Every run is on the extracted core
  with the schematic mixer, TIAs and bias, with the circuits of fe9c0af.
  The model is ``signoff sim signoff/rx.toml model`` at the same corner
  on 2b0445e:

  ========  ==============  ======  ===================  ===========  ============  ==========
  Corner    Levels, dBm     Gain,   IIP3 low and high    Slope,       Transistors,  Model,
                            dB      at the top level,    dB/dB        dBm           dBm
                                    dBm
  ========  ==============  ======  ===================  ===========  ============  ==========
  tt        -40, -35, -30   31.16   -4.99, -5.95         2.93, 2.96   -6.1          -5.04
  ss_cold   -35, -32.5,     29.37   -8.31, -8.53         2.86, 2.87   -8.8          -4.92
            -30
  ss_hot    -35, -30        29.38   -6.88, -7.65         2.97, 2.97   -7.7          -5.96
  ff_cold   -35, -32.5,     31.82   -2.83, -3.55         3.41, 3.69   -3.6          -2.98
            -30
  ========  ==============  ======  ===================  ===========  ============  ==========

  The tt row is the record above (quiet TIA, ``make twotone
  TWOTONE_LEVELS=-40,-35,-30``), not rerun here. The transistors' figure is
  the worst side at the worst level, and the model's the worst side at
  -30 dBm, as the iip3 row takes it. Every corner's transistors meet the
  specification's -10 dBm. The model reads 1.1 dB high at tt, 3.9 dB at
  ss_cold and 1.7 dB at ss_hot, so the 1.5 dB that it should keep to the
  transistors holds at tt and ff_cold (0.6 dB) and not at the slow corners
  (section Behavioural model, entry The rest of the gap is the running
  mixer's own effect on the TIA). At ff_cold both products at -35 dBm
  (-66.4 dBc) sit near a null, so the three levels rise 3.41 and
  3.69 dB/dB and the post refuses them. From -32.5 to -30 dBm they rise
  3.16 and 2.99 dB/dB, and the -3.6 dBm of those two runs is the record.
  The -30 dBm run there was stopped once to make room for the compression
  record and run again on its own (``signoff sim signoff/rx.toml twotone
  --corner ff_cold --at level=-30``), and the post was run on the three
  folders together. A level costs 19 to 22 CPU-minutes at
  ss_cold, ss_hot and ff_cold against 7.5 at tt, so the record at those
  three corners took about 5 CPU-hours.

In-band compression at ss_hot
  ``make compression CORNER=ss_hot COMPRESSION_LEVELS=-40,-17,-14,-11
  TWOTONE_JOBS=2`` and one more run at -18.5 dBm (``signoff sim
  signoff/rx.toml compression --corner ss_hot --at level=-18.5``), with the
  circuits of fe9c0af (extracted core with the schematic mixer, TIAs and
  bias), and the post run on the five folders together, read:

  =========  =======  ==========  ==============  ========  ========  ==========
  Tone, dBm  Gain dB  Swing, V    Differential,   To vdd,   To vss,   Common
                      per side    V               V         V         mode, mV
  =========  =======  ==========  ==============  ========  ========  ==========
  -40        29.49    0.052       0.100           1.077     0.520     4.6
  -18.5      28.84    0.602       1.100           0.482     0.106     49.5
  -17        28.42    0.688       1.233           0.372     0.074     72.8
  -14        26.58    0.727       1.329           0.299     0.035     107.0
  -11        23.86    0.735       1.352           0.279     0.018     120.1
  =========  =======  ==========  ==============  ========  ========  ==========

  The input P1dB is -17.2 dBm, where each output swings 0.67 V about its
  mean, 1.21 V peak differential, and comes within 0.08 V of vss and 0.39 V
  of vdd. The levels are coarse to fit the time, about 10 CPU-minutes a
  level at ss_hot. As at ff_cold the bottom of each TIA output flattens
  first, here within 0.07 V of vss at -17 dBm, and the
  output common mode rises by 73 mV there. The 1.7 V supply leaves the top
  of the swing 0.37 V from vdd. The point is 1.8 dB below ff_cold's
  -15.4 dBm, although the gain is 2.5 dB lower, because the supply is 0.2 V
  lower, and it stays 2.8 dB above the -20 dBm that an IIP3 of -10 dBm
  implies.

Two-tone intercept of lnta_rx_hr
  benches/hr/twotone.sp is the same test on lnta_rx_hr with the eight-phase
  LO of rx_tran, a record bench of signoff/rx_hr.toml that no row judges.
  It starts from the operating point, runs 6.3 us with a 48th of the LO
  period as its largest step, and measures the last 5 us. Its post
  (``receiver_measure twotone_hr``) checks steadiness against the window
  0.45 us earlier, because the table starts at 0.8 us. ``make twotone_hr
  CORNER=...`` runs it at -35 and -30 dBm, two levels to keep a corner near
  40 CPU-minutes. The runs below come from ``signoff sim signoff/rx_hr.toml
  twotone --corner tt,ss_hot --at level=-35,-30 -j 2`` with the bench of
  2b0445e (extracted core, schematic mixer_oct, TIAs, recombiner and bias),
  82 CPU-minutes for the four runs, and the post run by hand on their
  folders:

  ========  =========  ======  ===========  ============  ============  =============
  Corner    Tone, dBm  Gain,   IM3 low,     IM3 high,     IIP3 low,     IIP3 high,
                       dB      dBc          dBc           dBm           dBm
  ========  =========  ======  ===========  ============  ============  =============
  tt        -35        30.40   -50.83       -49.71        -9.59         -10.15
  tt        -30        30.30   -41.13       -40.07        -9.43         -9.96
  ss_hot    -35        28.60   -48.61       -47.58        -10.70        -11.21
  ss_hot    -30        28.43   -36.68       -35.68        -11.66        -12.16
  ========  =========  ======  ===========  ============  ============  =============

  At tt the products rise 2.92 and 2.91 dB/dB, and the transistors' IIP3
  is -10.15 dBm. At ss_hot they rise 3.35 and 3.34 dB/dB, past the
  third-order region, so the post refuses the pair, and the -35 dBm run's
  -11.2 dBm is the nearer figure. The model reads -5.32 dBm at tt and
  -7.96 dBm at ss_hot, 4.8 and 3.2 dB high. Both corners miss the
  specification's -10 dBm on the transistors, while the iip3 row, judged
  on the model, passes (section Second top level, Behavioural model, entry
  lnta_rx_hr's transistors miss the -10 dBm IIP3). ss_cold and ff_cold were
  not run, for lack of time, and the model reads -4.08 and -0.68 dBm there.

  With the compensated path TIAs (section Path TIAs), ``make twotone_hr
  CORNER=...`` at every corner on the circuits of e2d6114 (the posts of the
  four calls, run at once beside lnta_rx's tt record) gave:

  ========  =========  ======  ===========  ============  ============  =============
  Corner    Tone, dBm  Gain,   IM3 low,     IM3 high,     IIP3 low,     IIP3 high,
                       dB      dBc          dBc           dBm           dBm
  ========  =========  ======  ===========  ============  ============  =============
  tt        -35        30.44   -51.22       -50.33        -9.39         -9.84
  tt        -30        30.35   -40.86       -39.89        -9.57         -10.06
  ss_cold   -35        28.83   -47.76       -47.39        -11.12        -11.30
  ss_cold   -30        28.65   -38.09       -37.64        -10.96        -11.18
  ss_hot    -35        28.64   -48.00       -47.04        -11.00        -11.48
  ss_hot    -30        28.48   -36.47       -35.41        -11.77        -12.29
  ff_cold   -35        31.27   -51.89       -51.61        -9.05         -9.19
  ff_cold   -30        31.19   -45.78       -45.58        -7.11         -7.21
  ========  =========  ======  ===========  ============  ============  =============

  The products rise 3.05 to 3.07 dB/dB at tt, 2.90 to 2.91 at ss_cold and
  3.27 to 3.29 at ss_hot, so the transistors' IIP3 is -10.06, -11.30 and
  -12.29 dBm there. At ff_cold they rise 2.19 to 2.21 dB/dB and the post
  refuses the pair. The model bench of the clean-clone CI run of e2d6114
  reads -5.50, -4.21, -8.21 and -0.67 dBm at tt, ss_cold, ss_hot and
  ff_cold, 4.6 to 7.1 dB above the transistors. lnta_rx_hr's transistors
  therefore miss the specification's -10 dBm at three corners, by up to
  2.3 dB at ss_hot, which signoff/pending lists. lnta_rx's own tt record on
  the same circuits (``make twotone``, -35 to -30 dBm) rises 3.00 and
  3.03 dB/dB and gives -5.91 dBm, 0.88 dB under the model's -5.04 dBm.

Where the IM3 comes from
~~~~~~~~~~~~~~~~~~~~~~~~

Before the model's mixer and TIA change, we place lnta_rx's IM3 at ss_hot on
the judged tones: two tones of -30 dBm at LO + 1.0 and + 1.2 MHz, run for
7 us from the operating point with twotone.sp's 20 ps steps and measured over
the last 5 us. ``make im3_split`` runs benches/diagnosis/im3_split.sp, which
holds lnta_rx's output couplers, mixer, both TIAs and bias mirror, in two
drives:

- RF drive. The core is replaced by its Norton currents at the two tones and
  its output admittance at 961 MHz, a conductance and a capacitance on each
  output and the coupling between them. Both come from an .ac of the
  extracted core with its input couplers at the same level
  (benches/diagnosis/im3_linearise.sp), so the LNTA's own distortion is left
  out.
- Baseband drive. The currents that the mixer puts into the four TIA inputs
  at 1.0 and 1.2 MHz in the RF run are put straight into those inputs by
  current sources. The mixer keeps running between them and the core's
  admittance with no RF current, as in the earlier what-if of the entry The
  rest of the gap.

Within each drive one part at a time is made linear, in copies of the cells
(mixer_quad_whatif, tia_ota_whatif and tia_whatif), which
receiver_measure.im3_split writes from the netlisted schematics into
build/im3_split/whatif.spice. Every case but the whole receiver is therefore
driven by ideal sources, and these what-ifs also put ideal elements in the
circuit:

=================  ==========================================================
What-if            What stands in for the part
=================  ==========================================================
linear switches    each switch a linear resistor of the held-on switch's
                   resistance at vdd/3 (20.75 ohm at ss_hot, as mixer_ron.sp
                   measures it) behind an ideal switch that closes as its LO
                   phase passes vlo/2, with the off switch's junction
                   capacitance as a linear capacitor at each end; the LO then
                   drives no gates
linear output      M6, M7, M8 and M9 in both halves of each OTA as linear
                   macromodels of their own operating point (id, gm and gds,
                   with cgs, cgd and the drain junction as linear capacitors)
output CM held     a 1 S conductance from each output pair's common mode to
                   its own operating point, which leaves the differential
                   mode alone
vcm held           the TIAs' vcm from an ideal source at the mirror's
                   operating point
all three          linear switches, linear output and output CM held at once
=================  ==========================================================

A replaced transistor keeps a millionth of its multiplier, because at m=0
the kit's body-resistor nodes leave the .op singular.

Each figure is an IM3 product over the tones that make it, P / (S1^2
conj(S2)) in 1/V^2, with S1 the tone next to the product, on the wanted
sideband halved, (V_I - j V_Q)/2, which reads as one channel's differential
output. This is the scale of the bullets of the entry The rest of the gap,
where the TIA's own IM3 is (3/4)(c3 + j w d3) and the TIAs behind the
running mixer gave -0.025 - 0.059j with the Norton current and
-0.011 - 0.042j at baseband (upper product). That entry's first paragraph
gives the whole receiver on V_I - j V_Q, a quarter of this scale. Here the
receiver reads -0.0462 - 0.0395j at the upper product, four times its
-0.0115 - 0.0098j.

From ``make im3_split`` at 18a2e8f (ss_hot, the extracted merged core in the
receiver and in im3_linearise.sp, the schematic mixer, TIAs and bias
mirror). The whole receiver is twotone.sp at -30 dBm, and each magnitude is
given in dB against it. The column Ideal elements says whether a case is
driven by ideal sources in place of the core and whether one of its parts is
an ideal-element what-if:

================================  ================  ==================  ======  ==================  ======
Case                              Ideal elements    Lower, 1/V^2        dB      Upper, 1/V^2        dB
================================  ================  ==================  ======  ==================  ======
whole receiver                    none              -0.0377 - 0.0342j     +0.0  -0.0462 - 0.0395j     +0.0
RF, transistors                   sources           -0.0079 - 0.0371j     -2.6  -0.0181 - 0.0427j     -2.4
baseband, transistors             sources           -0.0064 - 0.0173j     -8.8  -0.0117 - 0.0284j     -5.9
RF, linear switches               sources, part     -0.0012 - 0.0234j     -6.7  -0.0038 - 0.0323j     -5.4
baseband, linear switches         sources, part     -0.0061 - 0.0195j     -7.9  -0.0122 - 0.0306j     -5.3
RF, linear output stages          sources, part     -0.0023 - 0.0175j     -9.2  -0.0068 - 0.0206j     -9.0
baseband, linear output stages    sources, part     -0.0049 - 0.0122j    -11.8  -0.0079 - 0.0185j     -9.6
RF, output CM held                sources, part     -0.0007 - 0.0243j     -6.4  -0.0038 - 0.0340j     -5.0
baseband, output CM held          sources, part     -0.0036 - 0.0193j     -8.3  -0.0054 - 0.0317j     -5.5
RF, all three                     sources, part     0.0020 - 0.0150j     -10.5  -0.0021 - 0.0218j     -8.9
baseband, all three               sources, part     -0.0048 - 0.0127j    -11.5  -0.0081 - 0.0190j     -9.4
RF, vcm held                      sources, part     -0.0078 - 0.0371j     -2.6  -0.0181 - 0.0427j     -2.4
baseband, vcm held                sources, part     -0.0064 - 0.0173j     -8.8  -0.0117 - 0.0284j     -5.9
================================  ================  ==================  ======  ==================  ======

The parts below are differences between cases: a drive with its transistors
less the same drive with one part linear, and the RF drive less the baseband
drive, again in dB against the whole receiver:

================================  ==================  ======  ==================  ======
Case                              Lower, 1/V^2        dB      Upper, 1/V^2        dB
================================  ==================  ======  ==================  ======
RF less baseband                  -0.0014 - 0.0198j     -8.2  -0.0064 - 0.0143j    -11.8
RF, switches                      -0.0066 - 0.0137j    -10.5  -0.0143 - 0.0104j    -10.7
RF, output stages                 -0.0055 - 0.0196j     -7.9  -0.0113 - 0.0221j     -7.8
RF, CM shift                      -0.0072 - 0.0128j    -10.8  -0.0143 - 0.0087j    -11.2
RF, vcm                           0.0000               -73.6  0.0000               -72.3
baseband, switches                -0.0004 + 0.0022j    -27.2  0.0006 + 0.0022j     -28.6
baseband, output stages           -0.0016 - 0.0051j    -19.5  -0.0037 - 0.0099j    -15.2
baseband, CM shift                -0.0028 + 0.0020j    -23.4  -0.0062 + 0.0033j    -18.7
baseband, vcm                     0.0000               -69.7  0.0000               -69.1
================================  ==================  ======  ==================  ======

Under RF drive the mixer and TIAs alone come within 2.4 dB of the whole
receiver at the upper product, and the same currents at baseband read 5.9 dB
under it. The part that only RF drive shows, -0.0064 - 0.0143j at the upper
product and -0.0014 - 0.0198j at the lower, is mostly in quadrature with the
tones, like the gap between the model and the transistors. Under RF drive
the switches' part and the common-mode shift's part are nearly the same
figure (-0.0143 - 0.0104j and -0.0143 - 0.0087j at the upper product), and
at baseband both are small (28.6 and 18.7 dB under the receiver). One
reading is that they are one mechanism. The output common mode moves the TIA
inputs through R_F, and with them the switches' gate drive and
on-resistance, which matters only while the switches carry the RF current.
The record alone does not show that. The output stages' part is the largest
single part under both drives, and vcm's is more than 69 dB under the
receiver. The parts overlap and don't add up to their case. With all three
linear at once, -0.0021 - 0.0218j is left under RF drive (8.9 dB under the
receiver), which belongs to what stays transistors: the OTAs' first stages,
the CM loops' devices and the poly resistors.

Every run keeps its IM3 within twotone's 0.3 dB of the same window 0.5 us
earlier, except the linear switches under RF drive, which move 0.32 dB
(0.001 1/V^2 in either figure). The RF runs first took the coupling between
the core's outputs from a B-source's ddt(). Their IM3 then moved 0.38 dB,
and with all transistors the upper product read -0.0001 - 0.0520j
(``signoff sim benches/diagnosis/im3_split.toml im3_split --corner ss_hot``
with the bench of c5323a3). With a capacitor and a copied current in its
place, the same case moves less than 0.001 dB. The thirteen runs of the
record took 10 to 13 minutes each on one thread, about 2.4 hours in all. The
record was not run at tt.

Eight-phase mixer
-----------------

mixer_oct is the mixer of lnta_rx_hr. It has sixteen nfet_01v8 switches, two
on each of the eight 12.5% LO phases. During lo_m with m = 45k (k = 0 to 3),
path k takes mix_p on its p input and mix_n on its n input, and during
lo_(m + 180) the other way round. Every switch is the switch of mixer_quad
(W 120 um in 24 fingers, L 0.15 um, drain to the mix side). A switch carries
the whole RF current while it is on in either mixer, so with the same switch
the LNTA sees the same RF load in both receivers and one C_lag serves both.
Each mix node carries eight drains instead of four.

The records below come from ``make mixer_oct_records`` on 05eeb3b, which runs
``signoff sim signoff/rx.toml BENCH --corner CORNER`` for the three record
benches at tt, ss_cold, ss_hot and ff_cold. mixer_oct and mixer_quad are
schematics in all of them, and no row judges them.

Switch on-resistance
  mixer_ron holds both ends of one switch of each mixer 0.5 mV either side
  of vdd/3, with its gate at vlo, and reads the current in an .op:

  =========  ==================  =================  =====
  Corner     mixer_quad, ohm     mixer_oct, ohm     ratio
  =========  ==================  =================  =====
  tt         14.20               14.20              1.000
  ss_cold    17.27               17.27              1.000
  ss_hot     20.75               20.75              1.000
  ff_cold    9.40                9.40               1.000
  =========  ==================  =================  =====

  The two switches are the same device at the same operating point, so the
  ratio is 1 to the simulator's precision, well inside the 5% that one C_lag
  for both receivers allows.

Bench LO
  benches/common/lo_oct.spice gives the subcircuit lo_oct with eight phases
  12.5% wide at their 50% points, 50 ps edges and 25 ohm drivers, lo_m being
  lo_0 delayed by m/360 of the deck's period. Its parameter running=0 holds
  lo_0 at vlo and the other seven phases at 0 V. lo_oct_edges drives
  mixer_oct's gates from lo_oct at 960 MHz with every switch end at vdd/3. We
  take a switch to conduct while its gate is above vdd/3 plus its threshold
  (the model's vth with the body effect at that operating point), and read
  the third LO period:

  =========  ======  ==============  ==============  ==========
  Corner     vth, V  turn-on, % vlo  conducting, ps  gap, ps
  =========  ======  ==============  ==============  ==========
  tt         0.806   78.1            103.1           27.1
  ss_cold    0.877   84.9            95.7            34.5
  ss_hot     0.779   79.2            101.8           28.4
  ff_cold    0.831   77.1            104.3           25.9
  =========  ======  ==============  ==============  ==========

  The eight slots agree within 0.01 ps at every corner, and the gap follows
  every phase, lo_315 to lo_0 included, so adjacent phases never conduct
  together.

Switches conduct for less of their slot than planned
  The plan expected turn-on at 62 to 78% of vlo and 102 to 118 ps of
  conduction in each 130 ps slot. The kit's threshold at vdd/3 is higher
  (see Switch threshold above the plan's figure), so turn-on comes at 77 to
  85% of vlo and a switch conducts for 95.7 to 104.3 ps, ss_cold falling
  below the planned range. Nothing was changed. The recombination cancels
  the 3rd and 5th harmonics for any pulse shape that all eight slots share,
  and in the gaps the RF current charges the mix nodes and passes to the
  next switch, so the path gain stays within 1.1% of its ideal value (see
  the commutation record below).

Harmonic-rejection tones
  Path k commutates with lo_0's pattern delayed by k/8 of the period, so a
  tone at n f_LO + f lands on path k with a phase of +45 n k degrees and one
  at n f_LO - f with -45 n k degrees, besides a phase common to all paths.
  After recombination Q follows I by a quarter period, so an upper-side tone
  gives Q = exp(j n pi/2) I and a lower-side one Q = exp(-j n pi/2) I. The
  wanted tone above the LO gives Q = j I. 3 f_LO - 2 MHz and 5 f_LO + 3 MHz
  land with Q = j I as well, while 3 f_LO + 2 MHz and 5 f_LO - 3 MHz land with
  Q = -j I, like the image. Exact weights cancel both sides, but the residue
  of a weight error keeps this sign. We use 961, 2878 and 4803 MHz at a
  960 MHz LO, so the wanted-sideband sum V_I - j V_Q of the conversion gain
  keeps the residue rather than cancelling it. The three tones land at 1, 2
  and 3 MHz, so one 1 us window separates them and holds 960 whole LO
  periods.

  ``receiver_measure.hr_tones`` takes the I and Q records, the baseband
  transfer of each output at 1, 2 and 3 MHz and the source levels of the
  three tones. It divides each tone's output amplitude by the transfer at its
  own frequency and by its source level, gives HR3 and HR5 as the wanted
  tone's normalised gain over the 3 LO and 5 LO tones' in dB, and prints the
  worse of I and Q. For the receiver the transfer comes from an .ac of the
  same netlist in the same bench.

Commutation with exact weights
  hr_commutation drives mixer_oct from lo_oct at 960 MHz. Each path input
  goes through an ammeter into 10 ohm to vdd/3, a bench stand-in for the TIA
  input. The RF current comes from a bench source with 1 kohm to vdd/3 on
  each side, 100 uA peak a tone at 961, 2878 and 4803 MHz. The three tones
  share one run of 1.05 us measured over its last 1 us, because the window
  must hold a whole period of the 1 MHz tone. The paths are recombined in
  Python with the weights sqrt2, 1 and -1, and the levels are the
  mixed-mode currents (i_p - i_n)/2 measured into the mixer at each tone
  (95.4 to 97.6 uA). The path gain is each path's differential current at
  1 MHz over the wanted tone's current into the mixer, against
  (2/pi) sin(pi/8) = 0.2436 for ideal slots:

  =========  =================  =========  =========  =========  =========
  Corner     path gain          HR3 I, dB  HR3 Q, dB  HR5 I, dB  HR5 Q, dB
  =========  =================  =========  =========  =========  =========
  tt         0.2422 to 0.2423   86.8       83.2       97.0       85.2
  ss_cold    0.2415             85.7       80.5       98.6       83.2
  ss_hot     0.2409 to 0.2410   81.0       77.5       93.0       79.7
  ff_cold    0.2429             93.5       91.4       99.1       92.3
  =========  =================  =========  =========  =========  =========

  With exact weights and no mismatch, the commutation and the measurement
  leave HR3 and HR5 above 77 dB at every corner. The weights will set the
  figure in the receiver. Recombining the tt record again by hand (in Python,
  not kept in the project), 17/12 in place of sqrt2 gives HR3 of 63.6 dB and
  HR5 of 67.5 dB, and 1% too much on path 45 alone gives HR3 of 51.1 dB and
  HR5 of 56.3 dB, the worse of I and Q each time. A run takes 52 s at tt.

Both records again with the raised-cosine LO
  lo_oct's phases later became raised-cosine sources with the same 50%
  points and 10 to 90% time (section Second top level, The pulse LO's
  corners set the transients' step). ``make mixer_oct_records`` on the new
  LO gives these figures (schematic mixer, the switch on-resistance as
  above):

  =========  ==============  ==========  ==========  ==========
  Corner     conducting, ps  gap, ps     HR3, dB     HR5, dB
  =========  ==============  ==========  ==========  ==========
  tt         104.5           25.7        77.1        80.9
  ss_cold    96.2            34.0        75.2        78.1
  ss_hot     103.2           27.0        73.1        75.7
  ff_cold    105.8           24.4        85.7        90.6
  =========  ==============  ==========  ==========  ==========

  HR3 and HR5 are the worse of I and Q with exact weights. The path gains
  are within 0.05% of those of the pulse LO, the slots agree within 0.01 ps
  and the gaps still separate every pair of adjacent phases.

Recombiner
----------

The baseband of lnta_rx_hr has four path TIAs (tia_hr), the passive
recombiner hr_comb and bias_mirror_hr, which gives each TIA its own 40 uA
tail reference from the bench's ibias and keeps bias_mirror's vcm divider.
hr_comb forms I = sqrt2 v0 + v45 - v135 and Q = sqrt2 v90 + v45 + v135 as
conductances of equal res_high_po units into each output node, with the
minus sign as a crossed pair. For example bb_ip is fed by 17 units from
v0_p and 12 units each from v45_p and v135_n.

==============================  ====================  =================================================
Device                          Size                  Why
==============================  ====================  =================================================
tia_hr R_F                      5.73/27.9 um          1655 ohm at tt, 29/13 of tia's 742 ohm, which keeps
                                                      the conversion gain with a 12.5% path (0.244 of
                                                      i_d) and the recombiner's 0.83
tia_hr C_F                      13 MIM units          23.8 pF, the same 4.1 MHz pole as tia
tia_hr C_sh                     2 x 14 and 2 x 6      4.8 C_F in differential mode, as in tia
hr_comb unit                    2/60 um               9.94 kohm at tt, 120 um2 a unit, so a branch of 12
                                                      units matches within about 0.06%
weight 1 branch                 12 units              828 ohm (R_unit), half of R_F
weight sqrt2 branch             17 units              17/12 is 0.17% above sqrt2
dummy branch                    7 + 7 units           2.84 kohm (3.43 R_unit) across the outputs of paths
                                                      0 and 90, which then load their TIAs as paths 45
                                                      and 135 do
bias_mirror_hr outputs          2 x 8/4 um, nf 2      bias_mirror's device twice, 40 uA for each
                                                      tia_ota_hr (section Path TIAs)
==============================  ====================  =================================================

Each output node sees 41 units in parallel, so the output resistance of
bb_ip, bb_in, bb_qp and bb_qn is 242 ohm at tt, and it follows the poly's
sheet resistance over the corners. Into the benches' 2 pF that is a pole
near 330 MHz. The branches carry almost no DC current, because every TIA output
sits near vcm.

Weights
~~~~~~~

hr_weights drives each path's input in turn with a differential current
through 500 ohm, about the switched-capacitor resistance that the running
mixer shows a path, and takes each path's gain into I and Q at 100 kHz and
1 MHz. A share's error is its gain over its nominal share, against the mean
of that ratio over the six nonzero shares. A share that should be zero
counts against a unit weight. HR3 and HR5 come from these weights with
ideal eight-phase commutation, as the conversion gain against the worse of
I and Q for a tone on either side of 3 and 5 LO. A relative error e on one
sqrt2 share gives 20 log10((4 + e) / 2e) plus 1.89 dB for HR3, which is
near 20 log10(2.5/e).

Without mismatch every corner reads the same figures, because the loads
are equal and only the 17 : 12 ratio is left (``signoff sim signoff/rx.toml
hr_weights --corner CORNER``, schematic). Over 20 mismatch samples
(``--samples 20``) the worst sample reads:

=========  ==============  ======  ======  ==================  ===============  ===============
Corner     gain error, %   HR3 dB  HR5 dB  gain error, %       HR3 dB, worst    HR3 dB, worst
           nominal                         worst sample        at 100 kHz       at 1 MHz
=========  ==============  ======  ======  ==================  ===============  ===============
tt         0.116           63.1    67.6    1.81                49.4             39.6
ss_cold    0.116           63.1    67.6    1.88                49.6             39.2
ss_hot     0.116           63.1    67.6    1.90                49.7             39.0
ff_cold    0.116           63.1    67.6    1.57                49.3             40.9
=========  ==============  ======  ======  ==================  ===============  ===============

HR5 is 4.4 dB above HR3 in every sample. With the four dummy resistors
taken out of the netlist, the nominal gain error at tt is 1.58% at 100 kHz
and 3.12% at 1 MHz, and HR3 34.5 dB (33.2 dB at ss_hot), so the dummy
branches are what keep the TIAs' output resistance out of the weights.

The planted fault tests/faults/circuit_hr_sqrt2_unit_count.patch draws the
sqrt2 branch into bb_ip with 12 units. Applied to a copy, it read a gain
error of 10.1% and HR3 of 23.7 dB at tt with tia_ota in tia_hr, and it reads
9.58% and 24.2 dB on the present tia_ota_hr.

HR3 under 40 dB at 1 MHz in the worst mismatch sample
  At 1 MHz the path gain depends on the OTA's loop gain. The 500 ohm source
  and C_sh lower the feedback factor to about 0.13 (hand estimate), and the
  path gain there lags by 34 degrees against 14 degrees from the C_F pole
  alone, so each OTA's own mismatch moves its path's gain by up to about
  2%. bias_mirror_hr is not the cause. In the worst tt sample,
  ideal equal 20 uA tails in place of bias_mirror_hr moved HR3 at 1 MHz only
  from 39.9 to 40.1 dB (hand run of the sample's deck), and mirror devices
  of nine times the area moved the worst of the 20 samples from 39.6 to
  39.9 dB, so bias_mirror_hr first kept bias_mirror's sizes. In the
  channel, at 100 kHz, the worst sample reads 49.3 dB. The 1 MHz figure
  stayed under 40 dB until the OTA's own tail mirror, which held the larger
  part of that mismatch, was enlarged in tia_ota_hr (section Path TIAs).

A hand-run sample deck drew other mismatch
  A copy of a sample's run.sp run with plain ngspice read 48.0 dB where the
  same sample had read 39.9 dB. The sign-off's start-up file sets
  ``ngbehavior=hsa`` and the model's OSDI modules, and the plain run had
  neither. Hand runs of a sample's deck now set SPICE_USERINIT_DIR to the
  run's own spice folder, and then reproduce the sample.

Noise
~~~~~

hr_noise drives path 0 through the same noiseless 500 ohm and integrates
the I output noise from 1 to 90 kHz with all four TIAs and the recombiner
in place (``signoff sim signoff/rx.toml hr_noise --corner tt,ss_hot`` on
187b57f, schematic, with the path TIAs of section Path TIAs):

====================================  =======  =======
Figure                                tt       ss_hot
====================================  =======  =======
I output noise, nV/rtHz (average)     15.3     19.1
path 0 into I, ohm (10 kHz)           1187     1371
referred to path 0's input, pA/rtHz   12.9     13.9
OTAs, %                               89.8     90.9
R_F, %                                6.7      5.9
recombiner, %                         3.5      3.1
recombiner over R_F                   0.516    0.525
====================================  =======  =======

The recombiner adds about half of R_F's own share, near the 0.43 that
0.85 R_unit/R_F gives at R_unit = R_F/2. The OTAs dominate here because
500 ohm across the input gives them a noise gain of about 7.6
(1 + 2 R_F/500 ohm). The receiver's own estimate must take that gain from
the running eight-phase mixer. Path 90's TIA adds nothing to I, and paths
45 and 135 each half of path 0's OTA share, as their unit weights against
sqrt2 give. Before the path TIA change of section Path TIAs the same run
read 13.6 and 17.1 nV/rtHz, with the OTAs at 86.2 and 87.8%.

Four TIAs at lnta_rx's bias take the receiver over the power row
  The first operating point of lnta_rx_hr (rx_hr_op, signoff sim at tt,
  extracted core, held on) draws 23.4 mA, 42.1 mW against the 34 mW row,
  because each tia_ota runs at the bias that lnta_rx's two TIAs use. The
  plan allows each of the four TIAs at most 2.45 mW, so the OTA's bias must
  come down before the receiver's rows can be run, with the noise that this
  costs counted in F_bb. tia_hr now has an OTA of its own (section Path
  TIAs), and rx_hr_op reads 33.23 mW at tt.

Path TIAs
---------

Each tia_hr runs on tia_ota_hr, tia_ota's circuit at half its first-stage
current, so that four TIAs fit the power row. lnta_rx keeps tia_ota. We kept
the input pair as it is, because its area is what holds the flicker noise
down, and halved the rest with the current: the loads keep their length and
their overdrive, and M6 and M8, which are the loads' unit, halve the output
stage with them. Two parts then differ from tia_ota for the mismatch rows
and the start (see the notes below). The tail mirror runs at L 2 on a 40 uA
reference, and the compensation capacitors join the two halves of the first
stage instead of each half to its output.

==============================  ====================  =================================================
Device of tia_ota_hr            Size                  Why
==============================  ====================  =================================================
MB (ib diode)                   4 x 8/2 um, nf 2      40 uA from bias_mirror_hr, four times the area of
                                                      a 20 uA diode, because its match sets the tail
MT (pair tail)                  80 x 8/2 um, nf 2     0.8 mA, half of tia_ota's, 2.38 mW a TIA at tt
MTC (CM amplifier tail)         4 x 8/2 um, nf 2      40 uA
M1P, M1N (input pair)           6 x 960/2 um, nf 48   as tia_ota, the area that sets the pair's flicker
M3P, M3N (loads)                20 x 28/8 um          half the width at half the current keeps Vov near
                                                      0.2 V, so xa stays clear of the pair's headroom
M6, M8                          the 28/8 unit         they copy the loads, so the output stage falls to
                                                      about 78 uA sink and 210 uA pull-up a side
R1P, R1N                        0.35/7.6 um           about 8 kohm, half the time constant of cmx on the
                                                      loads' 50 pF a side, which holds the first
                                                      stage's CM after a start
CCP, CCN                        4 MIM units each      7.5 pF from each half's RZ to the other half's
                                                      xa or xb, 30 pF a side in DM and none in CM
RZP, RZN                        2/22 um               about 5.5 kohm, a zero near 4 MHz that keeps the
                                                      held-on DM margin above 55 degrees and the running
                                                      mixer's noise gain with CRP and CRN in place
CRP, CRN                        2 MIM units each      3.75 pF across R1P and R1N, a zero in the first
                                                      stage's own CM loop (below)
M10P, M10N (CM pull-downs)      13 x 2/0.6 um         the smaller pull-up current at the CM amplifier's
                                                      balance
==============================  ====================  =================================================

The first tia_ota_hr (MB 2 x 8/1 um on 20 uA, MT and MTC at L 1, R1 16 kohm,
Miller capacitors of 16 units to the outputs, RZ 1.1 kohm) gave the figures
below. They come from rx_hr_op (extracted core, held on), hr_loops
and hr_noise (schematic baseband), each from ``signoff sim signoff/rx.toml
BENCH --corner CORNER``. hr_loops breaks the loops of paths 0 and 45 (the
sqrt2 branch with the dummy, and two unit branches) with 500 ohm across every
path's inputs, and gives the supply power of each TIA, with the 20 uA of its
ib diode. The OTA's input noise is path 0's OTA devices' output noise in
hr_noise, referred back through the gain from its input probe to I.

=========  ========  =======  ======  =======  ======  =======  ======  =======  =========
Corner     rx_hr_op  TIA      DM PM   DM gain  CM PM   CM gain  e_n     e_n      e_n
           mW        mW       deg     dB       deg     dB       10 kHz  100 kHz  1-90 kHz
=========  ========  =======  ======  =======  ======  =======  ======  =======  =========
tt         33.23     2.34     100.2   16.1     106.7   3.9      4.03    3.24     3.64
ss_cold    17.96     2.14     107.1   18.5     106.0   5.7      3.36    2.61     2.99
ss_hot     23.23     2.21     105.0   14.8     105.6   4.3      4.42    3.66     4.04
ff_cold    49.13     2.47     94.4    18.0     108.0   3.8      3.45    2.69     3.08
=========  ========  =======  ======  =======  ======  =======  ======  =======  =========

Loop gains are at 100 kHz, the worse of the two paths, and the noise is in
nV/rtHz. The power row is judged at tt only. At ff_cold a TIA takes 2.47 mW.
With tia_ota in tia_hr the same benches at tt read 3.35 and 2.63 nV/rtHz at
10 and 100 kHz, 3.00 nV/rtHz over 1 to 90 kHz, a DM loop gain of 21.0 dB
(103.5 degrees) and a CM loop gain of 8.6 dB (97.8 degrees). Halving the
current therefore costs 47% of OTA noise power at tt, less than the factor
of 2 that the pair's thermal noise alone would give, because a fifth of the
OTA's noise in the band is flicker, which the kept areas hold. F_bb of the
receiver needs the noise gain of the running eight-phase mixer, which no
bench measures yet.

The nominal weights do not move (gain error 0.116%, HR3 63.1 dB, HR5 67.6 dB
at every corner, hr_weights). Over 20 mismatch samples (``--samples 20``) the
worst sample reads:

=========  ==================  ==================  ===============  ===============
Corner     gain error, %       gain error, %       HR3 dB, worst    HR3 dB, worst
           at 100 kHz          at 1 MHz            at 100 kHz       at 1 MHz
=========  ==================  ==================  ===============  ===============
tt         0.88                2.48                45.2             36.9
ss_hot     0.81                2.54                45.8             36.7
=========  ==================  ==================  ===============  ===============

HR3 in the mismatch samples fell by about 4 dB
  With tia_ota the worst samples read 49.4 and 39.6 dB at tt and 49.7 and
  39.0 dB at ss_hot (section Recombiner). The DM loop gain at 100 kHz fell
  from 21.0 to 16.1 dB at tt, although the Miller capacitor was halved with
  gm1. At 100 kHz the loop is still below its dominant pole, where the gain
  is set by the output stage's gm into R_F and the recombiner, and that gm
  halved with the output stage. Each OTA's own mismatch then moves its
  path's gain further. The nominal weights hold. The loop gain was only
  part of it (note on the tail mirror below).

A longer R1 did not return the loop gain
  R1 at 32 kohm (0.35/30.4 um) raised the DM loop gain at 100 kHz only from
  16.1 to 18.1 dB and took 0.04 nV/rtHz off the band's noise, while path 45's
  CM loop read -172.9 degrees of margin (hr_loops and hr_noise at tt). R1
  stayed at 16 kohm until the fix of the start halved it (below).

HR3 in the mismatch samples was set by the tail mirror
  In the worst sample (tt sample 16 of hr_weights) path 90's gain into Q was
  2.48% off at 1 MHz and 0.88% at 100 kHz. The four tail currents of that
  sample were 782, 762, 802 and 752 uA, and at 1 MHz the phases of the four
  path gains spread over 1.7 degrees, which alone is a 3% error (hand run of
  the sample's deck). The tail is a 40 : 1 copy of the ib diode MB, then
  2 x 8/1 um with 16 um2 of gate. Its mismatch moved each tail current by
  1.17% (one sigma over the 80 TIAs of the 20 tt samples) and by up to 6.4%
  between two TIAs of one sample. gm1 follows the tail, and the loop gain at
  1 MHz was only 5.5 dB (hr_loops' deck with all four DM loops broken at once
  in the pattern +, -, +, -), so a 1% step of gm1 moved the path gain by
  about 0.4%.

  Each attempt below ran the 20 samples at tt and ss_cold in copies of the
  sign-off run folders of hr_weights (schematic baseband) with their
  cells.spice edited, so that the mismatch draws stayed those of the
  sign-off.

  ======================================  ==============  ==============
  Attempt                                 HR3 worst, dB   HR3 worst, dB
                                          tt              ss_cold
  ======================================  ==============  ==============
  none (the first tia_ota_hr)             36.9            36.5
  hr_comb unit 2/120 um (R_unit = R_F)    38.9            38.5
  Miller capacitors halved (8 units)      39.9            39.9
  M6 doubled (8 units)                    37.6            37.3
  MB, MT and MTC at L 2                   41.4            41.2
  MB, MT and MTC at L 4                   45.4            45.4
  ======================================  ==============  ==============

  The mirror's length did more than any lever on the loop gain. At L 4 the
  tail's 2560 um2 of gate hangs on the 20 uA reference, which needs about
  0.5 us to pull it down after a supply ramp, and the ramp start of the
  baseband deck (next note) took 1.39 us. We took L 2 on twice the reference
  instead. bias_mirror_hr sinks 40 uA for each TIA with two of its units, and
  MB is 4 x 8/2 um, four times the old diode's area at the same overdrive.
  The ib node's gate and its current both double, so it settles as fast as
  before. The tail now spreads by 0.49% (one sigma at tt) and by 2.3% at
  worst, and the four TIAs take 0.14 mW more. The compensation of the next
  note raised the loop gain at 1 MHz from 5.5 to 9.5 dB as well.

The output common modes rang after every start
  hr_loops' deck alone shows the ring. With its TIA inputs, TIA outputs and
  bb nodes preset to vdd as in rx_preset, or with its supply ramped in 100 ns
  as in rx_tran, its output common modes settle within 10 mV in 1.00 and
  0.92 us at tt, as the receiver does (hand runs of the deck in a copy of the
  hr_loops run folder of ``signoff sim`` at tt, schematic). In rx_hr_preset
  cm_i and cm_q are equal throughout, so the four common modes move together,
  and in that pattern hr_comb carries no current. The CM loop gain at 100 kHz
  is then 34.5 dB, not the 3.9 dB that loops reads for path 45 while the
  other three TIAs hold the bb nodes. The same deck with all four CM loops
  broken at once, their vcm probes driven in the patterns that hr_comb
  couples, gave the table below. In the common pattern the return ratio's
  phase rises through 180 degrees near 4 MHz at 7.4 dB, so the OTA with its
  CM loop open has a pair of right-half-plane poles. The closed loop's CM
  impedance peaks in every pattern, most in the common one.

  ===================  ===============  ===============  ===============  ===============
  Paths 0, 45, 90,     CM loop gain     CM impedance     CM loop gain     CM impedance
  135 driven           at 100 kHz, dB   peak, first      at 100 kHz, dB   peak, present
                       first            tia_ota_hr       present
  ===================  ===============  ===============  ===============  ===============
  +, +, +, +           34.5             1.79 at 4.0 MHz  36.6             1.09 at 11 MHz
  +, -, +, -           0.6              1.30 at 3.8 MHz  0.6              1.03 at 11 MHz
  +, 0, -, 0           6.5              1.43 at 3.8 MHz  6.5              1.04 at 11 MHz
  0, +, 0, -           -1.0             1.26 at 3.8 MHz  -1.0             1.03 at 11 MHz
  ===================  ===============  ===============  ===============  ===============

  The peak is the closed-loop CM impedance at the TIA outputs over its value
  at 10 kHz. In the other patterns hr_comb's branches load the outputs
  against each other, and that load holds them where the CM loop gain is
  low. The cause is the output stage. Each pull-up copies the opposite
  sink 2.67 times, so the pull-ups outgrow M6 by the current in M10, and the
  stage raises its CM when xa and xb rise together: 1.85 mS of pull-up
  against 0.69 mS of M6 a side at tt. The Miller capacitors from xa and xb
  to the outputs therefore fed the output CM back into xa and xb in phase,
  and only cmx, fed through 16 kohm a side into the loads' 50 pF a side of
  gate, held the first stage's CM. After a start the CM amplifier saturates,
  this loop drives xa to 1.5 V, the output stage conducts 2.4 mA a side, and
  the output CM climbs to 1.28 V until cmx catches up. That repeats every
  0.4 to 0.5 us.

  CCP and CCN now each run from one half's RZ to the other half's first-stage
  output. In DM that still puts 30 pF a side behind RZ, and in CM it puts
  nothing, so the loop is gone. RZ is 4.4 kohm, which holds the held-on DM
  margin at 57.5 degrees or more with 4 units a capacitor. R1 is halved to
  8 kohm, which halves cmx's time constant. The loop gain at 1 MHz lies above
  the dominant pole and does not depend on R1. At 100 kHz it falls by
  2.5 dB, and the OTA's noise over 1 to 90 kHz rises by 2.4% (table below).
  The common pattern's CM margin is now 70.8 degrees at 30 MHz.

  The attempts, in the same baseband deck at tt, each with its output common
  modes settled within 10 mV:

  ====================================================  ==========  ==========
  Attempt                                               ramp, us    preset, us
  ====================================================  ==========  ==========
  none (the first tia_ota_hr)                           0.92        1.00
  R1 halved, Miller capacitors kept                     0.55        0.60
  loads, M6 and M8 at W 14 um, Miller capacitors kept   0.47        0.53
  nfet followers 4/0.5 um from xa and xb onto cmx       not run     1.03
  5 MIM units across each R1                            not run     0.89
  differential capacitors (8 units), R1 16 kohm         0.69        0.63
  differential capacitors (4 units), RZ 4.4 kohm        0.79        0.70
  as above with R1 8 kohm (taken)                       0.51        0.42
  as taken, lvt diodes 2/0.5 um from xa and xb to cmx   0.46        0.42
  as taken, R1 6 kohm                                   0.45        0.36
  ====================================================  ==========  ==========

  The narrower loads lower the output stage's gm with their overdrive, so
  they cost loop gain. The diodes read 0.55 and 0.47 us at ff_cold against
  0.44 and 0.36 us without them, and R1 at 6 kohm raised the OTA's noise by
  4.5% against 2.6%, so neither was kept. The taken version settles in 0.44
  to 0.58 us (ramp) and 0.36 to 0.48 us (preset) in the same deck at the
  four corners, against 0.86 to 1.40 and 0.94 to 1.49 us before.

The present tia_ota_hr reads as follows. hr_weights ran with ``signoff sim
signoff/rx_hr.toml hr_weights --corner tt,ss_cold,ss_hot,ff_cold --samples
20`` (schematic baseband). The worst sample is sample 16 at every corner.

=========  ==============  ==============  ==============  ===============  ===============  ==========
Corner     gain error, %   gain error, %   gain error, %   HR3 dB, worst    HR3 dB, worst    HR5 dB,
           nominal         worst, 100 kHz  worst, 1 MHz    at 100 kHz       at 1 MHz         worst
=========  ==============  ==============  ==============  ===============  ===============  ==========
tt         0.116           0.67            0.84            48.0             45.2             49.6
ss_cold    0.116           0.58            0.84            49.0             45.4             49.9
ss_hot     0.116           0.66            0.87            48.6             44.8             49.3
ff_cold    0.116           0.65            0.77            48.1             45.9             50.4
=========  ==============  ==============  ==============  ===============  ===============  ==========

The rows hr_weights_error, hr3_weights and hr5_weights are met at every
corner. The held-on RF rows are unchanged (``signoff sim signoff/rx_hr.toml
rf_ac rf_balance rf_blocker`` at the four corners, 20 samples): S11 -11.48 dB
at ff_cold, Gm 37.20 mS at ss_hot, gain and phase imbalance 0.43 dB and
19.40 degrees at worst, blocker drop 0.58 dB at ss_cold. The planted fault, applied to a copy and rebuilt with ``make
netlist``, reads a gain error of 9.58% and HR3 of 24.2 dB at tt, so the
gain error row still catches it.

The next figures come from loops (held on, extracted core, ``signoff sim
signoff/rx_hr.toml loops``), hr_loops, hr_noise and rx_hr_op (``signoff sim
signoff/rx.toml``, rx_hr_op at tt only). Loop gains are at 100 kHz, the
margins and gains are the worst path's, and e_n is in nV/rtHz.

=========  ==========  ==========  ========  ========  ======  =======  ======  =======  ======  =======  =========
Corner     held on     held on     rx_hr_op  TIA       DM PM   DM gain  CM PM   CM gain  e_n     e_n      e_n
           DM PM, deg  CM PM, deg  mW        mW        deg     dB       deg     dB       10 kHz  100 kHz  1-90 kHz
=========  ==========  ==========  ========  ========  ======  =======  ======  =======  ======  =======  =========
tt         61.0        96.0        33.37     2.38      100.6   13.6     95.9    3.96     4.15    3.29     3.73
ss_cold    62.0        89.3        not run   2.18      93.1    16.4     89.3    5.78     3.43    2.63     3.04
ss_hot     64.6        95.1        not run   2.23      107.1   12.6     95.0    4.31     4.56    3.71     4.14
ff_cold    57.5        95.5        not run   2.51      92.0    15.2     95.6    3.85     3.55    2.73     3.15
=========  ==========  ==========  ========  ========  ======  =======  ======  =======  ======  =======  =========

Every loops row is met (the held-on DM margin at least 45 degrees, every
path, every corner). The held-on DM loop gain at 100 kHz is 33.0 to 36.5 dB
and the CM loop gain 3.9 to 5.8 dB, which hr_comb's load sets as before.
rx_hr_op draws 18.54 mA, 33.37 mW against the 34 mW row. hr_noise's
I output noise falls from 15.50 to 15.26 nV/rtHz at tt (19.40 to 19.06 at
ss_hot), but only because the lower loop gain at 10 kHz lowers path 0's
transimpedance from 1237 to 1187 ohm. Referred to path 0's input, the noise
rises from 12.53 to 12.86 pA/rtHz at tt and from 13.55 to 13.91 pA/rtHz at
ss_hot (2.6%), almost all from the halved R1.

The transients ran with ``signoff sim signoff/rx.toml rx_hr_tran`` and
``rx_hr_preset`` at tt and ss_hot (extracted core, schematic baseband). The
ramp runs took 12.3 minutes for both corners side by side, the preset runs
6.4 minutes.

================================  =======  =======
Figure                            tt       ss_hot
================================  =======  =======
settle_us, ramp start             0.474    0.542
settle_us, preset start           0.459    0.606
power_mw                          33.40    23.35
conversion_gain_db                30.41    28.61
image_rejection_db                67.7     43.8
transfer at 2 MHz, dB             -0.71    -1.07
transfer at 3 MHz, dB             -1.03    -1.94
3 LO residue, uV                  70.5     51.3
5 LO residue, uV                  10.4     158.7
floor, uV                         33.0     269.2
hr3_read_db                       63.3     63.1
hr5_read_db                       74.9     46.8
hr3_db                            58.3     41.6
hr5_db                            59.2     34.2
================================  =======  =======

The conversion gain fell by about 1 dB at tt with the loop gain at low
frequency, and the baseband transfer at 2 and 3 MHz is flatter, because the
loop gain there rose. The weak rejection at ss_hot does not come from this
change. The same ss_hot deck with the first tia_ota_hr's cells (hand run in
a copy of this run folder) reads settle_us 0.865, image rejection 43.8 dB,
a 5 LO residue of 130 uV, a floor of 123 uV, hr3_db 41.0 and hr5_db 37.0,
against the 99.2 dB of image rejection that an earlier run recorded in
section Second top level. Its cause was not looked into here.

The ramp run could now end much sooner. The post run on the first part of
the tt run, as if the run had ended there, reads:

=================  ==========  =========  ========  ========
Run ends at, us    settle_us   floor, uV  hr3_db    hr5_db
=================  ==========  =========  ========  ========
1.6                0.474       159        52.2      47.8
1.8                0.474       70         54.9      53.2
2.0                0.474       37         59.3      61.1
2.6                0.474       33         58.3      59.2
=================  ==========  =========  ========  ========

Coupled common modes
~~~~~~~~~~~~~~~~~~~~

The path TIAs' CM loops are coupled through hr_comb, so loops, which breaks
one TIA's loop with the other three closed, sees only one mixture of the
modes. cm_patterns (benches/hr/cm_patterns.sp, post ``receiver_measure
rx_hr_cm_patterns``) is loops' held-on deck on the extracted core with all
four CM loops broken at their vcm probes at once. It drives them in four
patterns of paths 0, 45, 90 and 135, projects the returns onto the pattern
and prints each pattern's margin and loop gain at 100 kHz. Its rows ask for
45 degrees in every pattern at every corner. The common pattern
(+, +, +, +) carries no current in hr_comb. In (+, 0, -, 0) and
(0, +, 0, -) the paths at 0 get no net drive from hr_comb, so their closed
loops change nothing, and (+, -, +, -) stands for the rest of the
symmetric patterns.

What sets the gain is the CM amplifier's transconductance into the
outputs against the load that each pattern puts on them. From the
operating point at tt, MEP and MEN give 0.26 mS each, MD2 takes 10 uA
(0.12 mS) and M10 mirrors it 13 times (1.55 mS a side), so the outputs see
G_cm of about 0.75 x 0.26 x 1.55/0.12 = 2.5 mS a side. The OTA's own CM
output resistance is about 35.6 kohm a side (gds of M10, M7 and M6, 19.5,
5.4 and 3.3 uS). The patterns load that as follows:

=================  ===============================================  =========  =============
Pattern            Load on the driven outputs, a side               T, hand    T at 100 kHz
=================  ===============================================  =========  =============
+, +, +, +         none, every bb node follows                      39 dB      36.1 dB
+, -, +, -         a mixture of the two below                                  0.6 dB
+, 0, -, 0         17 units into bb_i, which 24 units hold, 1 kohm  8 dB       6.5 dB
0, +, 0, -         24 units into bb nodes held at zero, 414 ohm     0 dB       -1.0 dB
=================  ===============================================  =========  =============

Holding 20 dB in the (0, +, 0, -) pattern would take about 24 mS a side,
while M10 at its 131 uA gives at most about 3.9 mS even in weak inversion.
It would need gain ahead of M10 or the CM loop closed through the first
stage, and each adds a pole to a loop whose common pattern already has
36 dB. The low-gain patterns are loaded by resistors and are well damped
(123 to 180 degrees), so they are not what rang.

The output common modes still rang after both starts
  After the compensation change above the ramp start at tt still swung
  across its final common mode at 328, 396, 464, 527, 598 and 675 ns from
  the start of the run, a period of about 140 ns (rx_tran at tt on fe9c0af, schematic baseband).
  The four common modes moved together, within a few tens of mV of each
  other (preset of loops' held-on deck by hand), so the ring was in the
  common pattern. Its period is that of the first stage's own CM loop
  (xa and xb through R1P and R1N onto cmx, the loads' gates), which no
  bench had broken. With that loop broken at cmx in all four OTAs at once
  (hand run of loops' held-on deck with a probe added to a copy of the
  cells), it read 24 degrees at every corner (at 7.3 MHz at tt) and 40.3 dB at
  100 kHz at tt. It has two low poles. In CM the input pair works as a
  cascode on its tail, so xa and xb see only the loads' gds (about
  62 kohm a side), and cmx sees R1/2 against about 90 pF of load gate.
  After a start the CM amplifier is saturated, cmx charges through R1
  while xa runs to the rail, and the output stage passes the first stage's
  CM to the outputs at 1.16 mS a side, because its pull-ups outgrow M6.

  CRP and CRN (2 MIM units, 3.75 pF) now sit across R1P and R1N, bottom
  plates on cmx, which puts a zero near 5 MHz into that loop. In DM cmx is
  a virtual ground, so each capacitor also loads xa or xb. The attempts
  ran in loops' held-on deck at the four corners, with a preset and a
  100 ns supply ramp of its own (hand runs, extracted core, no LO). The
  settling is the mean of the four bb nodes within 10 mV, and the DM
  margin is path 45's held-on margin.

  ============================  ============  ===============  ===============  ===========
  Across each R1                cmx margin,   preset settles,  ramp settles,    DM margin,
                                deg           us, worst        us, worst        deg, worst
  ============================  ============  ===============  ===============  ===========
  nothing (as before)           24            0.49             0.53             57
  1 unit                        51 to 59      0.33             0.38             56
  2 units (taken)               66 to 73      0.36             0.33             55
  3 units                       73 to 77      0.43             0.41             54
  2 units, lvt diodes 2/0.5 um  66 to 73      0.36             0.33             55
  from xa and xb to cmx
  4 units, tt only              76            0.43             not run          56 at tt
  8 units, tt only              77            0.57             not run          52 at tt
  ============================  ============  ===============  ===============  ===========

  More capacitance couples more of the start's large swing of xa onto
  cmx and settles later, and 1 unit leaves 51 degrees at ff_cold, so
  2 units were taken. The DM loop gain at 1 MHz falls by 0.5 dB (path 45
  at tt, 21.3 to 20.8 dB).

The starts' posts now print cm_swings, the count of swings of the LO-period
means of cm_i and cm_q across their final values after the release, each
from more than 5 mV above to more than 5 mV below or back. The figures
below come from ``signoff sim signoff/rx_hr.toml rx_tran`` and
``rx_preset`` (extracted core, schematic baseband), before the change on
fe9c0af and after it. CM settles is the settling of cm_i and cm_q alone,
and last swing is the time of the last swing after the release, both read
from the same tables. The runs before had the old lengths (2.0 and 1.0 us),
and the runs after the lengths below. The rows at tt and the preset start
at ss_hot come from the final cells (RZ at 22 um, next notes), the others
from the cells with RZ at 17.6 um, which read the same settling, swings
and preset figures at tt and ss_hot.

==========================  =========  ===========  ==========  ==========  ==========  ==========
Start, corner               settle_us  CM settles,  cm_swings   last        hr3_db      hr5_db
                                       us                       swing, ns
==========================  =========  ===========  ==========  ==========  ==========  ==========
ramp, tt, before            0.474      0.473        9           575         61.10       62.30
ramp, tt                    0.521      0.328        5           247         60.78       62.74
ramp, ss_cold               0.598      0.324        7           274         60.77       58.08
ramp, ss_hot                0.614      0.257        3           100         57.91       54.36
ramp, ff_cold               0.438      0.297        5           220         60.34       63.53
preset, tt, before          0.459      0.420        7           450
preset, tt                  0.519      0.304        4           202
preset, ss_cold             0.579      0.352        6           254
preset, ss_hot              0.632      0.350        4           223
preset, ff_cold             0.432      0.279        4           178
==========================  =========  ===========  ==========  ==========  ==========  ==========

No common mode swings later than 0.28 us after the release at any corner,
where the ramp start at tt swung every 70 ns until 0.58 us before. The
swings left are the start's own rise and one overshoot. The rows' settling
is now set by out_p, the core's output, which the first overshoot of the
TIA common modes kicks through the mixer and C_op and which recovers on the
core's own bias loops. It reads up to 0.06 us later than before, against
the 2 us rows. The ramp start after the change also reads power_mw 33.40 at
tt, conversion_gain_db 28.76 dB at worst (ss_hot) and image rejection 70.0
to 80.1 dB, with every rx_tran and rx_preset row met at every corner.

Both starts were then shortened. On one grid a shorter run is exactly the
beginning of a longer one, so the post was run on the first part of the
2.0 and 1.0 us runs after the change at tt and ss_hot, as if they had
ended there. The ramp start's window is its last microsecond.

===============  ================================================  ==============================
Run ends at, us  ramp start, ss_hot                                preset start, ss_hot
===============  ================================================  ==============================
0.8                                                                fails, out_p moves by 8.1 mV
0.9                                                                settle_us 0.632, passes
1.0                                                                settle_us 0.627
1.6              fails, out_p moves by 18.5 mV in the window
1.7              floor 45 uV, hr3_db 52.9, hr5_db 47.0
1.8              floor 23 uV, hr3_db 57.9, hr5_db 54.4
2.0              floor 6.5 uV, hr3_db 61.6, hr5_db 63.9
===============  ================================================  ==============================

At tt the ramp start cut at 1.6 us already passes (floor 47 uV, hr5_db
53.0 dB). The ramp start now ends at 1.8 us, whose figures at ss_hot are
still above those of the 2 us run before the change (floor 35 uV, hr5_db
52.95 dB, section CI time), and the preset start at 0.9 us, where the
largest move between its last two 100 ns blocks is 1.12 mV (out_p at
ss_cold) against the post's 2 mV. The CPU time of one ``signoff sim`` call
at tt (user plus system time from ``/usr/bin/time``, with the call's own
check of the extracted core, each run beside one other of these runs at a
load average of 4 to 8 on the 8 cores) was:

==========  ==========  ==========  =================================================================
Bench       CPU before  CPU after   Figures at tt, before / after
==========  ==========  ==========  =================================================================
rx_tran     711 s       569 s       settle_us 0.474 / 0.521, power_mw 33.402 / 33.401,
                                    conversion_gain_db 30.420 / 30.467, hr3_db 61.10 / 60.78,
                                    hr5_db 62.30 / 62.74, floor 17.2 / 19.7 uV
rx_preset   377 s       308 s       settle_us 0.459 / 0.519, cm_offset_mv 2.20 / 2.20
==========  ==========  ==========  =================================================================

The preset run after the change shared the machine with the project's
tests, and the same deck with RZ at 17.6 um took 267 s beside one other
run, so the preset start's saving lies between 18 and 29%. rx_tran's is
20%, against the 10% that its shorter run alone would give, and the rest
was not looked into (single runs on a shared machine).

The other rows that the change touches, with CRP and CRN and RZ at 22 um
(next note), from ``signoff sim signoff/rx_hr.toml BENCH`` at the four
corners, hr_weights with ``--samples 20``:

=================================  =======  =======  =======  =======  ==========
Figure                             tt       ss_cold  ss_hot   ff_cold  limit
=================================  =======  =======  =======  =======  ==========
cm_patterns margin, deg, worst     74.3     72.7     74.5     73.3     45
cm_patterns gain, dB, worst        -0.97    1.28     -0.52    -1.05    shown
held-on DM margin, deg, worst      60.9     57.7     63.9     57.6     45
held-on CM margin, deg, worst      95.3     88.7     94.4     94.7     45
hr_weights gain error, %           0.116    0.116    0.116    0.116    0.5
HR3 of 20 samples, dB, worst       47.1     47.9     46.7     48.1     40
HR5 of 20 samples, dB, worst       51.6     52.4     51.1     52.6     40
nf_db                              3.741    3.507    4.997    2.717    4.5
=================================  =======  =======  =======  =======  ==========

nf_db at tt, ss_cold and ff_cold comes from the runs with RZ at 17.6 um.
On the final cells rx_tran ran at tt only and rx_preset at tt and ss_hot,
and rf_noise at ss_hot. The held-on DM margin reads 61.0, 62.0, 64.6 and 57.5
degrees before the change. HR3 of the samples reads 1.9 dB higher at worst
than before, and the worst sample is now sample 3 at ss_hot instead of
sample 16, so these draws are not those of the table above (the added
capacitors take mismatch draws of their own). The planted fault, applied
to a copy and rebuilt with ``make netlist``, reads a gain error of 9.58% at
tt (with RZ at 17.6 um) and is still caught.

nf at ss_hot rose with CRP and CRN
  With CR alone the estimate at ss_hot read 5.025 dB against 5.009 dB
  before (rf_noise at ss_hot, the second a hand run with the old cells in a
  copy of the same run folder). F_bb rose from 0.692 to 0.704, because
  rf_noise takes the running mixer's noise gain at 2 MHz, where CR on xa
  and xb lowers the DM loop gain (root sum of squares 3.312 to 3.362). With
  1 unit it read 5.017 dB. A longer RZ returns the loop gain near 2 MHz. In
  loops' held-on deck at ss_hot, path 0's gain from its OTA input probe to
  its output at 2 MHz reads 4.51 before, 4.61 with CR, 4.62 with CR and 3
  Miller units a side, 4.76 with CR and RZ at 12 um, and 4.50 with CR and
  RZ at 22 um. RZ is now 2/22 um (about 5.5 kohm), and rf_noise at ss_hot
  reads 4.997 dB, with F_bb 0.683 and a noise gain of 3.286.

Inner loops' guards
~~~~~~~~~~~~~~~~~~~

The first stage of each OTA has a common-mode loop of its own. xa and xb
drive cmx through R1P and R1N (and, in tia_ota_hr, through CRP and CRN), and
cmx drives the gates of the loads M3P and M3N, which set xa and xb. No row
judged it, so the ring that it caused after both starts of lnta_rx_hr was
found in the transients, and the 66 to 73 degrees after CR came from hand
runs only. It is now guarded by rows of the project's own, three in
signoff/rx.toml and four in signoff/rx_hr.toml:

===============================  ==========================  ===========  =====================
Row                              Figure                      Limit        Configurations
===============================  ==========================  ===========  =====================
tia_first_stage_cm_margin        loops.tia_cmx_pm_deg        at least 45  rx, rx_hr
                                                             deg
tia_first_stage_cm_crossing      loops.tia_cmx_crossing_mhz  shown        rx, rx_hr
startup_cm_excursion             rx_tran.cm_excursion_us     at most      rx, rx_hr
                                                             0.5 us
startup_preset_cm_excursion      rx_preset.cm_excursion_us   at most      rx_hr
                                                             0.5 us
===============================  ==========================  ===========  =====================

The loop node is inside the leaf cell, so the probe is in the schematic,
as the output CM loop's Vcm_probe_p and Vcm_probe_n are. Vcmx_probe, a
zero-volt source, joins cmx (its p pin, on the side of R1 and CR) to the
loads' gates (cmx_load) in tia_ota and in tia_ota_hr. The loops testbench of
each receiver breaks the loop there by double injection, one OTA at a time
with the others closed, as it does for the TIAs' other loops. The voltage is
injected through the probe's AC magnitude, and the current from a source in
the testbench on xtia_k.xota.cmx_load, a node that ngspice reaches by its
name inside the cells. The margin row takes the worst OTA (I and Q on
lnta_rx, the four path TIAs on lnta_rx_hr), and the crossing row gives that
OTA's 0 dB crossing. The probe is a short in every other testbench. With it
in place, loops at tt reads the DM and CM margins of the clean-clone run of
9f71f0a again (61.45 and 76.41 degrees on lnta_rx, 60.50 and 95.61 degrees
on lnta_rx_hr), and both starts at tt read that run's settle_us and
power_mw.

The figures below come from ``signoff sim signoff/rx.toml loops --corner
CORNER -j 1`` and the same call on signoff/rx_hr.toml, one corner at a time,
on the cells and decks of c6d9dc7 (extracted core, schematic baseband). The
loop gain is at 100 kHz.

=========  ===========  ===========  ===========  ===========  ===========  ===========
Corner     lnta_rx      lnta_rx      lnta_rx      lnta_rx_hr   lnta_rx_hr   lnta_rx_hr
           margin, deg  0 dB, MHz    gain, dB     margin, deg  0 dB, MHz    gain, dB
=========  ===========  ===========  ===========  ===========  ===========  ===========
tt         35.38        3.12         37.2         67.33        7.90         40.6
ss_cold    38.81        3.24         37.1         72.46        9.34         40.6
ss_hot     38.28        2.67         35.9         69.55        7.23         39.6
ff_cold    32.63        3.83         38.8         65.23        9.12         41.7
=========  ===========  ===========  ===========  ===========  ===========  ===========

On lnta_rx_hr the worst OTA is path 0's at every corner, and the other three
read within 0.5 degrees of it. One OTA at a time reads much as the hand runs
with all four broken at once did (66 to 73 degrees). The same loops deck at
tt without CRP and CRN (a copy of the run folder with the two capacitors
taken out of cells.spice, ``ngspice -b run.sp`` and the post) reads
23.65 degrees at 7.16 MHz, against the 24 degrees at 7.3 MHz of the hand
runs before CR, so the margin row would have caught the cells that rang.
The starts of those cells (copies of the tt run folders of rx_tran and
rx_preset with CRP and CRN taken out, hand runs) read cm_excursion_us
0.591 us after the ramp, which misses its row, and 0.488 us after the
preset, which meets it by 12 ns, with 9 and 7 swings. The ramp start's row
and the margin row both catch them.

tia_ota has the same loop without CR, and the margin row misses on lnta_rx
at every corner. Its common modes ring after both starts too (below), with
a period near 0.3 us, which matches the 2.7 to 3.8 MHz crossing. Both rows
stay in and are listed in signoff/pending. We have not changed tia_ota here.
The what-if of the same kind on lnta_rx's loops run at tt, with
tia_ota_hr's capacitors added across R1P and R1N, reads:

=======================  ===============  ========  ============
Across each R1           First-stage CM   0 dB,     DM margin,
                         margin, deg      MHz       deg
=======================  ===============  ========  ============
nothing (as drawn)       35.38            3.12      61.45
2 MIM units (3.75 pF)    63.47            3.20      58.79
4 MIM units (7.5 pF)     83.37            3.85      56.22
=======================  ===============  ========  ============

rx_tran at tt with the 2 units (a copy of the run folder, hand run) reads
cm_excursion_us 0.801 us after the ramp and 0.841 us after the preset, and
settle_us 0.799 us. The ring after 0.6 us is damped, but the swings of up
to 0.4 V in the first 0.6 us are left, so these capacitors alone do not
meet the excursion row. tia_ota still has its Miller capacitors from RZ to
the outputs, the arrangement that closed a positive CM loop in the first
tia_ota_hr (entry The output common modes rang after every start). How much
of lnta_rx's start that loop sets was not looked into. No noise or model run
was made with the capacitors. On tia_ota_hr they cost 0.016 dB of nf at
ss_hot until RZ was lengthened (entry above), and lnta_rx's nf row keeps
0.16 dB at tt.

The starts' posts read cm_i and cm_q, the LO-period means of (bb_ip +
bb_in)/2 and (bb_qp + bb_qn)/2 that settle_us and cm_swings use, and print
cm_excursion_us, the time after the release of the last mean more than
5 mV from its final value. The release is the instant that settle_us
starts from: the end of the supply ramp at 100 ns in the ramp starts, and
t = 0 in the preset starts, where the TIA nodes leave vdd. Each start has
its own final values, the means over its last baseband period, except
lnta_rx_hr's rx_preset, which takes its last 100 ns as its post already
does. lnta_rx's rx_tran prints each start's figure and the worse of the
two. The decks already wrote the four outputs and are unchanged, so the
starts take the same CPU time (rx_tran about 400 CPU-seconds a corner on
both receivers and rx_preset about 180, each with the call's check of the
extracted core).
The figures come from ``signoff sim signoff/rx.toml rx_tran``,
``signoff/rx_hr.toml rx_tran`` and ``rx_preset``, each ``--corner CORNER
-j 1``, one corner at a time, on the same cells and decks:

=========  ==========  ==========  ==========  ==========
Corner     lnta_rx     lnta_rx     lnta_rx_hr  lnta_rx_hr
           ramp, us    preset, us  ramp, us    preset, us
=========  ==========  ==========  ==========  ==========
tt         0.995       1.007       0.343       0.320
ss_cold    1.049       1.083       0.339       0.372
ss_hot     1.130       0.999       0.260       0.389
ff_cold    0.948       0.879       0.307       0.292
=========  ==========  ==========  ==========  ==========

lnta_rx_hr keeps at least 0.11 us of the row. On lnta_rx the means of the
ramp start at tt still swing by 12 mV about their final values at
t = 1.0 us, after swings of up to 0.4 V before t = 0.8 us, and the last one
beyond 5 mV ends later than the 10 mV settling (0.97 us at tt), so the
settling row holds while this row misses.

The loops testbenches gain two AC sweeps for each OTA. Their ngspice runs
at tt took about 3 CPU-seconds more on lnta_rx_hr (10 to 12 s before, 14 to
15 s after, two runs each in copies of the run folder) and about 1 s more on
lnta_rx (3 to 5 s before, 5 s after).

One change to tia_ota was tried for both rows and is kept on branch ota_cm,
not landed. Hand runs of the first 1.2 us of both starts at tt (copies of
the tt run folder of rx_tran with the first stage's nodes saved) show two
causes. After the release the tail drives xa and xb to 1.4 to 1.5 V while
cmx, charged through R1 into the loads' gates, is still at 0.2 to 0.4 V,
and cmx then overshoots, so the output stage passes each swing to the
outputs. The Miller capacitors then close the same positive CM loop as in
the first tia_ota_hr, because the output stage raises its CM with xa and
xb. Each cause alone leaves the row missed (ramp start 0.48 to 0.71 us with
the Miller capacitors kept and clamps added). The branch moves CC across
the first stage's halves as in tia_ota_hr (64 units a side, RZ 1.65 k), puts
2 MIM units across each R1 and clamps xa and xb to cmx with nfet_01v8_lvt
diodes that are off at the operating point. Run one corner at a time with
``signoff sim signoff/rx.toml BENCH``, it meets both rows at every corner
(first-stage CM margin 62.7 to 72.4 degrees, last excursion 0.28 to
0.47 us), but the TIA loop's margin at ss_cold falls to 45.06 degrees
against the 45 of its row, nf at ff_cold rises from 3.310 to 3.372 dB, the
running conversion gain falls by 1.0 to 1.4 dB, and ``make model_check``
fails at tt and ss_hot (0.75 and 1.13 dB against 0.5), because the model's
TIA fit no longer finds the C_F pole. So the two rows stay open on
lnta_rx, and the model's TIA must follow such a cell before it can land.

Second top level
----------------

signoff/rx_hr.toml judges lnta_rx_hr against the specification's rows for
this variant. As in signoff/rx.toml, only the leaf blocks are listed
(lnta_core as the merged extraction, mixer_oct, tia_ota_hr, bias_mirror_hr
and hr_comb), and the decks include lnta_rx.spice, lnta_rx_hr.spice and
tia.spice. The held-on benches share benches/hr/held_on.spice, where lo_0
sits at vlo and the other seven phases are tied to ground through 25 ohm.
Path 0's switches then join mix_p and mix_n to its TIA's p and n inputs, and
the other three TIAs see only their off switches.

rf_ac, rf_balance and rf_blocker are lnta_rx's decks on that include, with
the same post scripts, and they read the mixer input ammeters of the shared
couplers. loops breaks Am's loop and both banks' self-bias loops as on
lnta_rx, then every path TIA's differential and common-mode loop in turn at
its own probes, with the other three TIAs closed. It prints each path's
margin and loop gain and the worst of the four (``receiver_measure
rx_hr_loops``).

The figures below come from ``signoff run signoff/rx_hr.toml --only spec``
on 9db970c, with the extracted core and the mixer, TIAs and recombiner as
schematics.
The imbalance rows are the worst of 20 mismatch samples at each corner. The
whole run took 7.4 CPU-minutes for the four corners.

===============================  =======  =======  =======  =======  =========
Figure                           tt       ss_cold  ss_hot   ff_cold  limit
===============================  =======  =======  =======  =======  =========
S11 worst, dB                    -14.05   -16.25   -14.55   -11.48   -10
Gm, mS                           52.20    40.05    37.20    69.67    30
gain imbalance worst, dB         0.245    0.335    0.430    0.278    2
phase imbalance worst, deg       15.68    19.38    18.45    13.20    25
blocker drop, dB                 0.30     0.58     0.42     0.14     1
Am loop margin, deg              145.7    144.2    140.1    140.4    45
Am loop gain at 450 MHz, dB      -0.47    -1.05    -1.88    0.59     shown
TIA DM margin, deg               54.0     68.7     57.4     51.4     45
TIA DM loop gain, dB             35.4     38.3     35.0     36.1     shown
TIA CM margin, deg               106.7    105.9    105.5    107.5    45
TIA CM loop gain, dB             3.94     5.73     4.29     3.83     shown
===============================  =======  =======  =======  =======  =========

The TIA loop gains are at 100 kHz. Every row that these benches judge is
met at every corner. The banks' self-bias loops keep at least 87 degrees
(gmn) and 66 degrees (gmp). Gm is 1.1% below lnta_rx's at tt (52.76 mS) and
the phase imbalance 0.3 degrees better, because the four extra off switches
add the same capacitance to both mix nodes, so one C_lag still serves both
receivers.

The worst DM margin is path 0's at ff_cold. Held on, the TIA inputs carry
only C_sh and the switches, so the feedback factor is much higher than in
hr_loops with 500 ohm across every input, and the margin is about half of
that record's 94 to 107 degrees. The held-on loop gain at 100 kHz is 35 dB
against hr_loops' 15 to 19 dB for the same reason.

The CM loop gain at 100 kHz is low on every path, 3.8 to 5.7 dB on paths
45 and 135 and 7.9 to 9.9 dB on paths 0 and 90, where lnta_rx's tia reads
31.7 to 34.5 dB. Each TIA output drives the recombiner's branches into bb
nodes that the other TIAs hold, which is 24 units a side on paths 45 and
135 against 17 on paths 0 and 90, whose dummy branch is differential and
carries no common mode. No row bounds this gain. The margins hold, and the
common-mode settling is judged by rx_tran's startup rows. cm_patterns
breaks the four CM loops at once in the patterns that hr_comb couples, and
its rows hold each pattern's margin (section Path TIAs).

signoff/rx_hr.toml also runs hr_weights with the project's own rows: each
path's gain into each output within 0.5% of its share at every corner, and
HR3 and HR5 of at least 40 dB in each of 20 mismatch samples at every corner,
the worse of 100 kHz and 1 MHz. ``signoff run signoff/rx_hr.toml --only spec``
on those rows (schematic baseband) gives a gain error of 0.116% at every
corner and HR5 of 41.0 dB at worst (ss_cold sample 16). HR3 reads 36.5 dB
at worst (ss_cold sample 16) and 4 of the 80 samples fall under 40 dB, all at
1 MHz, while 100 kHz gives 44.9 dB or more. That row stayed pending until
tia_ota_hr's tail mirror and compensation were redrawn, and it now reads
44.8 dB at worst (section Path TIAs). The
planted fault (the bb_ip sqrt2 branch drawn with 12 units) is a ``[[fault]]``
of the configuration, rebuilt with ``make netlist`` in the copy, and the gain
error row catches it.

The first fault entry had no build command
  signoff's copy of the project kept the netlist of hr_comb built before the
  patch, so the patched schematic never reached the bench and the gain error
  read 0.116% again. The entry now rebuilds the netlists with ``make netlist``
  in the copy, as the layout fault rebuilds the layout.

The transients of lnta_rx_hr are two benches. benches/hr/rx_tran.sp starts
the receiver from a 100 ns supply ramp with lo_oct running at 960 MHz and
five tones in series behind the 50 ohm source. benches/hr/rx_preset.sp holds
the supply steady and releases every TIA input, TIA output and recombiner
output from vdd. Their posts are ``receiver_measure rx_hr_tran`` and
``receiver_measure rx_hr_preset``.

=============  ========  ===========================================================
Tone           Level     Lands at
=============  ========  ===========================================================
LO + 1 MHz     -50 dBm   1 MHz, wanted sideband (the wanted tone)
3 LO - 2 MHz   -40 dBm   2 MHz, wanted sideband
5 LO + 3 MHz   -40 dBm   3 MHz, wanted sideband
LO - 2 MHz     -50 dBm   2 MHz, image sideband (calibration)
LO - 3 MHz     -50 dBm   3 MHz, image sideband (calibration)
=============  ========  ===========================================================

rx_tran runs 1.8 us and measures over its last 1 us. settle_us is counted
from the end of the ramp against the means of that last microsecond, with the
rules of lnta_rx (LO-period averages of am_out, out_p, out_n and both output
common modes within 10 mV). The window must not move by more than 10 mV in
100 ns blocks, and both output common modes must end within 30 mV of vcm,
or the post fails. power_mw and conversion_gain_db are taken as on lnta_rx.

HR3 and HR5 are read in the wanted sideband V_I - j V_Q. Each tone's level is
its mixed-mode current into mixer_oct, read from the couplers' ammeters, so
the LNTA's own roll-off at 3 and 5 LO stays out of the figure. Each residue
is normalised by what a wanted tone gets at its own baseband frequency. At
1 MHz that is the wanted tone itself, and at 2 and 3 MHz it is the
calibration tone in the image sideband, which passes the same I and Q chains
(the image rejection shows how well they match). The residues are small, so
hr3_db and hr5_db add two things that may hide a residue before taking the
ratio. These are the floor (the larger sideband at 4 and 5 MHz, where no tone
lands) and the calibration tone's leak into the wanted sideband at the wanted
tone's image ratio. They therefore read low rather than high, and
hr3_read_db and hr5_read_db give the plain readings. hr3_pin_db and
hr5_pin_db give the rejection against the voltage at the RF pin, with the
LNTA's response included.

rx_preset runs 0.9 us. Its final values are the means over its own last
100 ns, and the post fails if any level moved by more than 2 mV against the
100 ns before, or if an output common mode ends more than 30 mV from vcm.

The figures come from ``signoff sim`` of a configuration that includes
signoff/rx_hr.limits.toml and lists the two benches, with the extracted core
and the schematic baseband. The tt figures of rx_tran come from its post run
again on the same run folder after the rejection's floor and leak terms were
added.

================================  =======  =======
Figure                            tt       ss_hot
================================  =======  =======
settle_us, ramp start             0.920    0.865
settle_us, preset start           1.002    1.039
power_mw                          33.26    23.24
conversion_gain_db                31.39    29.68
image_rejection_db                69.3     99.2
transfer at 2 MHz, dB             -1.08    -1.92
transfer at 3 MHz, dB             -1.43    -3.35
3 LO residue, uV                  70.0     39.9
5 LO residue, uV                  43.5     10.3
floor, uV                         27.5     13.1
hr3_read_db                       63.1     65.0
hr5_read_db                       62.8     70.4
hr3_db                            58.9     62.4
hr5_db                            56.9     63.1
hr3_pin_db                        62.4     67.1
hr5_pin_db                        61.8     70.0
wall time of the run, minutes     19.1     17.9
================================  =======  =======

The preset runs took 12.1 minutes at tt and 10.1 minutes at ss_hot.
hr3_read_db at tt agrees with the 63.1 dB that the nominal weights give
(section Recombiner). At tt the image rejection and the floor are both near
the residues, so the bounds sit 4 to 6 dB under the readings. Every figure is
on one nominal run (no mismatch).

An .ac with the switches open gave the wrong baseband transfer
  The first rx_tran normalised the residues by an .ac of the same netlist,
  with every path input driven in the wanted tone's pattern and every LO
  phase at 0 V. At tt its transfer rose by 0.8 dB from 1 to 2 MHz and by
  0.3 dB to 3 MHz, with 82 degrees of lag at 3 MHz. A copy of the deck with
  500 ohm across each path input, the resistance that hr_weights takes for
  the running mixer, fell by 2.0 and 4.3 dB instead. The open switches leave
  each TIA on its C_sh alone, where its loop peaks. The .ac was dropped, and
  the calibration tones now give the running receiver's own transfer, which
  reads -1.1 and -1.4 dB at tt.

A 1.6 us ramp start left the residues under its own settling
  The ramp start settles in 0.92 us at tt, where lnta_rx had settled in
  0.49 us when the run length was planned. In a 2 us run measured from
  1.0 us, the tail of the start left 200 to 460 uV in both sidebands from 4 to
  7 MHz, as large as the 3 LO residue. The floor at 4 MHz in the wanted
  sideband fell with the start of the window (the 2 and 2.6 us runs at tt,
  which agree where they overlap):

  ===============  ======  ======  ======  ======  ======  ======
  Window from, us  0.6     0.8     0.9     1.0     1.3     1.6
  ===============  ======  ======  ======  ======  ======  ======
  floor, uV        3202    1789    588     305     65      27.5
  ===============  ======  ======  ======  ======  ======  ======

  The run then lasted 2.6 us and took 19 minutes at tt, more than the 15
  minutes of wall time that the plan gives the whole rx_hr configuration in
  CI. Once the path TIAs' common modes settled in about 0.5 us (section Path
  TIAs), the run went to 2 us. A 1.6 us run at tt read a floor of 143 uV
  and hr5_db 48.8 dB, and a 2 us run about 37 uV.

A 1.2 us preset start had not stopped moving
  Between its last two 100 ns blocks out_p moved by 8.4 mV and cm_q by
  2.1 mV at tt, so the start's own final values were not known and the post
  failed. The preset start then ran 1.6 us and settled in 1.00 us at tt.
  With the later path TIAs it ran 1.2 us and settled in 0.46 us at tt. It
  ran 1.0 us (section CI time), and 0.9 us since the first-stage CM loop of
  the path TIAs was compensated (section Path TIAs).

The output common modes ring after both starts
  Both starts show a ring of about 0.3 to 0.4 us period in the output common
  modes and out_p, with the 100 ns means of cm_i swinging between 0.49 and
  1.03 V before 0.7 us and within a few mV of vcm after 1.1 us (tt). It
  decays within the settling figures above. The Miller capacitors to the
  outputs were one cause, and after the compensation was changed both starts
  settled in about half the time. A ring of about 140 ns period was left,
  from the first stage's own CM loop through R1 and the loads' gates, and
  capacitors across R1 took it out (section Path TIAs).

A leak test voided the run at tt
  The first post failed the rejection whenever the calibration tone's leak
  exceeded a tenth of the residue. The image ratio at 1 MHz that sets the
  leak was itself near the floor (50.7 dB in the 2 us run, 69.3 dB in the
  2.6 us run, against 99.2 dB at ss_hot), so a clean run failed. The leak and
  the floor are now counted against the residue in hr3_db and hr5_db. A
  rejection that can't be read leaves those two figures out and prints the
  reason, so their rows fail while the start's own rows are still judged.

The pulse LO's corners set the transients' step
  Every corner of a pulse source is a breakpoint, and after a breakpoint
  ngspice cuts the step to a tenth of the interval to the next one. The
  eight phases of lo_oct put 16 breakpoints into every 1.04 ns period, 50
  and 80 ps apart, so the ramp start took about 127 time points a nanosecond
  and 19 minutes at tt, although its maximum step was 20 ps. The bench LOs
  (benches/common/lo_oct.spice, and lo_quad.spice for lnta_rx) are now
  behavioural sources of time with raised-cosine edges over 67.8 ps. They
  keep the 50% points of the pulses and their 40 ps from 10 to 90%, and set
  no breakpoints. The first 200 ns of the ramp start of lnta_rx_hr at tt took
  these CPU times (hand runs of a copy of the sign-off run folder):

  ==============================================  ============
  LO source, solver and maximum step              CPU time, s
  ==============================================  ============
  pulse, default solver, 20 ps                    89
  pulse, KLU, 20 ps                               74
  raised cosine, default solver, 20 ps            56
  raised cosine, KLU, 20 ps                       49
  raised cosine, KLU, 16.28 ps (a 64th of LO)     45
  raised cosine, KLU, 10.85 ps (a 96th)           47
  raised cosine, KLU, 8.14 ps (a 128th)           55
  ==============================================  ============

  Gear integration made it 18% slower. The rx_tran of lnta_rx took 28.2 s
  with its pulse LO and 17.3 s with the raised cosine, KLU and a 64th of the
  period over the same 200 ns. The linearity records (twotone, compression
  and clocked_tone) keep the pulse LO that they were recorded with.

A step that the truncation error sets made the phases unlike
  With a 20 ps maximum step the raised-cosine LO leaves the step to the
  truncation error, so each LO slot sees a grid of its own. The figures that
  compare phases moved: the image rejection of lnta_rx_hr's ramp start at
  ss_hot fell from 99.2 to 43.8 dB and its hr5_db to 37.0 dB, and lnta_rx's
  conversion gain at tt rose from 31.08 to 31.46 dB with an image rejection
  of 40.1 dB. The maximum step of every LO-running transient that compares
  phases is now a 64th of the LO period (16.276041666667 ps, typed as a
  number, because ``$&`` substitution rounds it to five digits). Past the
  start every step is exactly that long (checked on the time column of the
  ss_hot record), so the eight slots of a period see the same grid. lnta_rx's
  rx_tran at tt then reads 31.09 dB with 83.5 dB of image rejection and the
  same settling (0.964 us), and took 10.9 minutes beside the other work
  against 14 minutes alone before. gain_step keeps its pulse LO and its
  100 ps. At a 64th of the period it stopped at a clock edge with the
  timestep too small, because ngspice merges only breakpoints closer than
  1e-10 of the maximum step and the clock's and the co-simulation's edges
  are not. With the raised cosine at 100 ps, which leaves the edges to the
  truncation error, its first mode read as still settling 0.93 us after the
  start at tt, so the post failed.

A 64th of the LO period left the 3 LO and 5 LO residues too large
  On the uniform 64th the ramp start of lnta_rx_hr at ss_hot read residues
  of 213 and 122 uV at 3 and 5 LO, hr3_db 49.5 and hr5_db 47.4 dB, and an
  image rejection of 75.4 dB. The tones at 2.88 and 4.80 GHz then get only
  21 and 13 steps a period. A 128th (8.138 ps) gave 40.1 and 10.7 uV,
  62.4 and 63.1 dB and 98.0 dB, which is what the pulse LO had read (39.9
  and 10.3 uV, 62.4 and 63.1 dB, 99.2 dB), with the gain and the settling
  unchanged (hand runs of copies of the ss_hot run folder). rx_tran and
  hr_blocker of lnta_rx_hr now step at a 128th, which costs 22% more than a
  64th and is still 38% cheaper than the pulse LO. rx_preset, which reads
  only the start, and lnta_rx's transients, whose figures are the
  fundamental's, keep the 64th. rx_tran of lnta_rx_hr has since moved to a
  96th with trtol = 14, its rf_noise and lnta_rx's two transients to a 48th
  with trtol = 100, which keep the window's steps uniform (section CI
  time).

Behavioural model
~~~~~~~~~~~~~~~~~

The model of lnta_rx_hr uses lnta_rx's modules for the LNTA, the mixer and
the TIA, and adds hr_comb (model/hr_comb.va). As in lnta_rx's model the mixer
is not commutated. Path k takes (2/pi) sin(pi/8) = 0.2436 of i_d, and because
it commutates 45k degrees behind path 0, a tone above the LO reaches it 45k
degrees ahead of path 0. The two-tone run therefore gives each path its own
LNTA instance, driven by the pin voltage in that path's phase, so the LNTA's
cubic acts on what the path really gets. Paths 0 and 90 are then exactly the
I and Q drives of lnta_rx's model. Each path has its own TIA card, and
hr_comb forms I = sqrt2 v0 + v45 - v135 and Q = sqrt2 v90 + v45 + v135, each
with its own gain per unit-weight path, behind the recombiner's output
resistance, into the benches' 2 pF.

The command bench model of signoff/rx_hr.toml (``receiver_measure
model_bench_hr``) fits every parameter from block runs of its own corner,
with the extracted core of the same run. Nothing in it is typed from a
netlist's values, so a change to tia_hr, tia_ota_hr or hr_comb reaches the
model at its next run.

================  =====================================================  ==============================================
Deck              Circuit                                                Fits
================  =====================================================  ==============================================
lnta_ac,          the core and its input couplers into short circuits,    Rin, C_rf, Gm and pole of each side, output
lnta_tran         as in lnta_rx's model                                  admittance, the LNTA's cubic
hr_mixer_ac       mixer_oct with path 0 held on, every path input at     on-resistance, input shunt (the off switches
                  vcm                                                    included)
hr_mixer_tran     the LNTA into the held-on mixer_oct, lnta_tran's       the cubic of the mixer current
                  levels
hr_tia_ac         bias_mirror_hr, four tia_hr into hr_comb and 2 pF,     each path's R_F, C_F pole and input, the gain
                  each path driven at its own phase                      of each channel, the output resistance
hr_tia_tran       the same with two tones (1.0 and 1.2 MHz) a path,      each path's c3 and d3
                  up to the current that the judged level gives it
hr_receiver_ac    lnta_rx_hr held on (benches/hr/held_on.spice)          the Gm that gm_error_db compares with
================  =====================================================  ==============================================

The assembled held-on model (model_ac, the deck of lnta_rx's model) and
the two-tone runs (hr_model_tones) then give the figures. The TIA tones
are 0.25, 0.5, 0.75 and 1 times the current per tone that a path gets in
the model at the judged level of -30 dBm a tone, which is 121 uA at tt.

The figures below come from ``signoff sim signoff/rx_hr.toml model --corner
tt,ss_cold,ss_hot,ff_cold`` on 8c93996, with the extracted core and the
mixer, TIAs, recombiner and bias as schematics. The model's conversion gain
is read at -40 dBm a tone, as in lnta_rx's model. rx_hr_tran is the record
of signoff/rx.toml on the extracted core.

==================================  =======  =======  =======  =======
Figure                              tt       ss_cold  ss_hot   ff_cold
==================================  =======  =======  =======  =======
iip3_dbm (model), row -10           -6.16    -5.10    -9.20    -2.53
gm_error_db, row 0.5                0.0077   0.0001   0.0035   0.0011
Gm of the held-on receiver, mS      52.20    40.05    37.20    69.67
conversion_gain_db (model)          31.13    29.55    29.70    31.88
conversion_gain_db (rx_hr_tran)     31.36    not run  29.68    not read
difference, dB                      -0.23             +0.02
fitted R_F of path 0, ohm           1712     1859     2037     1397
d3 of path 0, ns/V2                 -3.20    -3.00    -7.98    -0.91
comb gain per unit path             0.2929   0.2929   0.2929   0.2929
comb output resistance, ohm         245      269      287      204
==================================  =======  =======  =======  =======

rx_hr_tran read 31.36 dB at tt on 2dbcf45. The ss_hot figure was read with
the earlier pulse-source LO, which gave 31.39 dB at tt. The ff_cold run is
described below. Both rows are met at every corner, with the worst IIP3
0.8 dB above the row at ss_hot, where the upper IM3 product sets it (the
lower one gives -6.96 dBm). The comb gain of 0.29294 is what the 17 : 12
units give against the sqrt2 weight of the model, 0.015% above the
1/(2 + sqrt2) of exact weights.

``make model_check_hr`` compares the model's conversion_gain_db with that of
rx_tran in the sign-off run folder build/signoff/rx_hr/spec within 0.5 dB at
every corner, as ``make model_check`` does for lnta_rx. It needs rx_tran as a
bench of signoff/rx_hr.toml, and ``make check`` runs it after the sign-off.

The command takes 85 s of CPU at tt (run by hand from a copy of its run
folder). Of that, lnta_tran takes about 25 s, hr_mixer_tran 39 s,
hr_tia_tran 17 s and the six two-tone runs of the model 2 s, each on one
thread. The whole ``signoff sim`` call at tt takes 138 s of CPU, because
signoff checks the extracted core against its schematic for about 53 s
before the bench starts. The call at the four corners, two at a time, took
6.7 CPU-minutes and 4.0 minutes of wall time.

The LNTA's transients step at 5 ps
  In the first run of the bench, lnta_tran and hr_mixer_tran stepped at
  2 ps, 520 steps a carrier period, and took 56 and 76 s at tt. At 5 ps
  (hand runs from a copy of that run folder) the LNTA's cubic moved from
  -22.5771 to -22.5769 1/V^2 and mixer_oct's current cubic from -1314.4 to
  -1314.9 1/A^2, in less than half the time. All three LNTA transients of
  the model, mixer_tran of lnta_rx included, now step at 5 ps. lnta_rx's
  model, rerun the same way at tt, reads the same figures within
  0.0002 dB (iip3_dbm 2.1776 against 2.1778), and with the patch of the
  planted fault tia_feedback_width applied to the copy's tia.spice it reads
  -21.35 dBm, still under the row. The run length is not a free choice.
  A 35 ns run measured over its last 24 periods gave a mixer cubic of
  -1085 1/A^2, so the 45 ns runs were kept. The three transients later went
  to 10 ps (section CI time).

The TIA fit found no C_F pole
  Driven from an ideal current, tia_hr's transimpedance peaks by 1.3 dB near
  2.2 MHz (3785 against 3260 ohm at 10 kHz, tt), so the fit of its
  magnitude up to 1.5 MHz found no pole. The model took the 10 kHz value,
  while the TIA gives 3423 ohm at 1 MHz, and its conversion gain read
  30.71 dB against rx_hr_tran's 31.36 dB at tt (first run of the bench). R_F
  and C_F are now scaled together after the fit, which keeps the pole, so
  that the magnitude is exact at 1 MHz, where the conversion gain is read.
  The model then reads 31.13 dB.

A memoryless TIA cubic gave the IM3 an arbitrary sign
  tia_hr's IM3 products lie 75 to 130 degrees from the phase that a cubic
  of the output gives, and the upper product is about twice the lower at
  ss_hot. This is distortion that grows with frequency, and a real c3 can't
  carry it. Its sign flipped from path to path (paths 0 and 90 compressive,
  45 and 135 expansive at tt), so the paths' IM3 partly cancelled with the
  LNTA's. The first four-corner run read +0.30 dBm at tt and -14.87 dBm at
  ss_hot. At ss_hot the fit was set by its top level, 1.5 times the judged
  current, where the IM3 was ten times that of the judged level. tia.va now
  has d3, a cubic in quadrature (v = s + c3 s^3 + d3 d(s^3)/dt), fitted with
  c3 to the complex products of both sides (``fit_tia_distortion``), and the
  tones end at the judged current. d3 carries almost all of it (c3 is at
  most 0.006 1/V^2). lnta_rx's model keeps its own fit, with d3 at 0.

Limits of the TIA fit
  The TIA runs drive each path from an ideal current behind a res_high_po
  strip across its inputs for the switched capacitance of the mix nodes
  (entry Path TIAs fitted through the running mixer's resistance, below).
  The running mixer's own effect on the TIAs is not in the fit, and the
  transistors' two-tone record shows how much that leaves out.

rx_hr_tran did not settle at ff_cold
  The one run of rx_hr_tran at ff_cold (``signoff sim signoff/rx.toml
  rx_hr_tran --corner ff_cold`` with the circuits of 2dbcf45, 11.6 minutes)
  failed its post,
  so no conversion gain was read there. The I and Q output common modes
  keep jumping between 0.64 and 1.66 V, every 0.2 to 0.3 us, to the end of
  the 2.6 us run, while vcm holds 0.633 V, and the supply takes 55.2 mW. It
  looks like the ring of the output common modes that decays at tt (see
  above), sustained here. The preset start did the same at ff_cold, while
  the same circuit started from its operating point with a steady supply
  held every common mode within 10 mV of vcm for 1 us (a hand run of a copy
  of the run folder). Both starts therefore fell into a limit cycle around a
  stable operating point. In it all four TIAs moved together: the input
  common modes rose to 1.4 V, which took each pair's tail to 1.87 V
  against the 1.9 V supply, and xa rose to 1.2 V. That is the positive
  common-mode loop through the Miller capacitors (section Path TIAs). With
  the compensation between the halves of the first stage, the preset start
  at ff_cold settles in 0.36 us (``signoff sim signoff/rx_hr.toml rx_preset
  --corner ff_cold`` after the merge of the path TIA change).

Path TIAs fitted through the running mixer's resistance
  hr_tia_tran now puts a res_high_po strip (w 5.73 um, l 13.6 um, about
  0.85 kohm at tt) across each path TIA's inputs, for the switched
  capacitance of the mix nodes that each path input sees with the LO
  running. The value comes from path 0's own noise gain, 5.06 at 1 MHz and
  tt, as 2 R_F/(5.06 - 1) with R_F near 1.7 kohm. The tones are fractions of
  the judged level's path current as before. From ``signoff sim
  signoff/rx_hr.toml model --corner tt,ss_hot -j 2`` on 2b0445e against the
  same call at tt on fe9c0af:

  ==============================  ==================  ==================
  Figure                          tt                  ss_hot
  ==============================  ==================  ==================
  iip3_dbm (model), before        -3.13               -5.89
  iip3_dbm (model), after         -5.32               -7.96
  c3 of path 0, 1/V^2, after      -0.0099             -0.0249
  d3 of path 0, ns/V^2, after     -1.72               -4.81
  transistors (make twotone_hr)   -10.15              -11.2
  gm_error_db, after              0.0070              0.0030
  ==============================  ==================  ==================

  The ss_hot figure before is the one of the fifth design-review round. The
  model moves 2.1 to 2.2 dB towards the transistors and still reads 4.8 dB
  (tt) and 3.2 dB (ss_hot) high, so the 1.5 dB that the model should keep
  to the transistors is not met on this variant. The cause is the one that
  leaves 1.7 dB on lnta_rx at ss_hot (section Behavioural model, entry The
  rest of the gap is the running mixer's own effect on the TIA), and it
  is larger here, with each path input commutated among eight switches and
  tia_ota_hr at half the quiet OTA's current. The bench command takes 66 s
  of CPU at tt (a hand run of a copy of the tt run folder), 64 s before.

lnta_rx_hr's transistors miss the -10 dBm IIP3
  The two-tone record of section Linearity records gives -10.15 dBm at tt
  and about -11.2 dBm at ss_hot on the transistors, under the
  specification's -10 dBm, while the model that the iip3 row judges reads
  -5.3 and -8.0 dBm there. The path TIAs set it. Their output common modes
  move by 16 to 22 mV at -30 dBm a tone, against 8 mV on lnta_rx at ss_hot,
  and the products rise 3.35 dB/dB at ss_hot from -35 to -30 dBm, past the
  third-order region. The row passes on the model, as the specification
  has it judged, but the variant is not linear enough on its transistors.
  Linearity must be bought back in the path TIAs (more OTA current or a
  lower R_F with the recombiner's gain making it up), which the noise row
  at ss_hot and the power row both push against (section Noise estimate).
  That has not been tried. With the compensated path TIAs the transistors
  read -10.06, -11.30 and -12.29 dBm at tt, ss_cold and ss_hot, and the
  model -5.50, -4.21 and -8.21 dBm (section Linearity records).

Noise estimate
~~~~~~~~~~~~~~

rf_noise gives lnta_rx_hr the estimate that lnta_rx's nf row judges,
F = F_rf + F_fold + F_bb at the I output at 960 MHz (benches/hr/rf_noise.sp,
``receiver_measure rx_hr_noise``). ngspice has no periodic noise analysis,
so this is an estimate of the clocked receiver from .noise. The deck holds
lo_oct at running=0, which joins the mix nodes to path 0's TIA, and runs
every .noise and .ac of the estimate in that state. It then starts lo_oct
and runs the receiver for 1.5 us from the held-on operating point, for the
gains that no held-on analysis holds.

F_rf
  The i_d noise at 960 MHz referred to the source, over the source's own,
  with the source resistor at 290 K, as on lnta_rx.

F_fold
  The i_d noise at 7 and 9 LO (6.72 and 8.64 GHz) at 1/49 and 1/81, and at
  3 and 5 LO (2.88 and 4.8 GHz) at the rejection that the same run
  measures. That rejection is the 3 LO or 5 LO tone's gain per mixer input
  current against the wanted tone's, the same quantity as the held-on i_d
  noise, so it already holds what the 1/9 and 1/25 of a 25% mixer stand for
  and is applied as it is. We take hr3_db and hr5_db, which count the floor
  and the calibration tone's leak against the residue and so read low.

F_bb
  The four path TIAs, the recombiner and the bias mirror at the I output,
  averaged over 1 to 90 kHz, with f_bb_inner giving 1 to 15 kHz. Each OTA's
  input noise is its devices' held-on output noise over the held-on gain
  from its own Vin_probe_p, and it reaches I with that OTA's running noise
  gain, or the held-on one where that is larger. R_F, the recombiner and
  the bias mirror are taken as held on. The sum is referred to the source
  through the running conversion gain at 1 MHz, shaped over the band by path
  0's held-on transimpedance, with both sidebands of the source noise, as on
  lnta_rx.

The transient carries these signals, and its last 1 us holds whole periods
of all of them and of the LO:

============================  =======  ==================================================
Signal                        Level    Lands at
============================  =======  ==================================================
LO + 1 MHz                    -50 dBm  1 MHz, wanted sideband (the conversion gain)
path 0's Vin_probe_p, 2 MHz   1 mV     2 MHz, I and Q (the noise gains)
3 LO - 3 MHz                  -40 dBm  3 MHz, wanted sideband
5 LO + 4 MHz                  -40 dBm  4 MHz, wanted sideband
LO - 3 MHz, LO - 4 MHz        -50 dBm  3 and 4 MHz, image sideband (calibration)
============================  =======  ==================================================

5 and 6 MHz stay empty for the floor. HR3 and HR5 come from
``hr_tones.sideband_rejection`` with these bins, as rx_hr_tran reads them.

Every path's noise gain from one probe
  With the LO running, each mix node carries the voltage of the path that it
  leaves into the next one, so a probe on one OTA's input drives the other
  paths too. At tt, 1 mV at 1 MHz on path 0's probe gave 5.06 mV at path 0's
  own differential output, 2.51 mV at path 45's, 1.09 mV at path 90's and
  0.54 mV at path 135's (a hand run of the deck's first form on a tt run
  folder). The recombiner's weights alone therefore do not give each OTA's
  gain into I. A shift of an eighth of the LO period moves each path's slots
  onto the next path, path 135 onto path 0 with its inputs swapped, and
  takes I into (I + Q)/sqrt2 and Q into (Q - I)/sqrt2. So path 0's gains
  into I and Q, a and b, give all four: a for path 0, (a - b)/sqrt2 for
  path 45, -b for path 90 and -(a + b)/sqrt2 for path 135. With the probe
  moved to path 45 and to path 135, hand runs read 1.954 and 0.759 into I
  against 1.967 and 0.765 from path 0's a and b (1 MHz, tt). The four OTAs
  are one cell at one bias and their input noise agrees within 0.05%, so
  what counts is the root sum of squares of the four gains, whose square is
  ``2(|a|^2 + |b|^2)``. It rose by 1.8% from 1 to 2 MHz, while the single
  paths moved by up to 60%. In the channel the record below reads paths 45
  and 90 within 0.1% of what path 0's gains give.

Solver
  KLU refuses .noise. ngspice's ``option`` command chooses the solver for
  the next analysis, so the deck runs its held-on analyses after ``option
  sparse`` and sets ``option klu`` after the reset for the transient. The
  whole deck took 322.7 s of CPU at tt this way and 399.9 s with the default
  solver throughout (hand runs of one tt run folder on the shared machine).
  The held-on analyses take about 9 s, so a separate run for the transient
  would save nothing over the switch.

Length of the transient
  The window started 0.7 us after the start from the held-on operating point
  and now starts 0.5 us after it. On the present path TIAs, windows from
  0.5 and 0.7 us read every path's noise gain within 0.02% (section CI
  time). The figures that follow were taken before the last change of
  tia_ota_hr (section Path TIAs).
  Against a window from 1.0 us, path 0's gain into I read 1.2% high from
  0.5 us and 0.3% from 0.7 us, and the conversion gain moved by less than
  0.05% (a 2 us hand run at tt). The eight-phase receiver costs about
  3.5 CPU-minutes a simulated microsecond there with KLU.

The figures come from ``signoff sim signoff/rx_hr.toml rf_noise --corner
CORNER`` on 16cea47, with the extracted core and the schematic mixer, TIAs
and recombiner. Noise gains are per volt at the probe into I at 2 MHz, the
conversion gain is per EMF volt behind the 50 ohm source (so about 6 dB
under the gain per volt at rf_in), and e_n is the band average of each
OTA's input noise.

=====================================  =========  =========  =========  =========  =========
Figure                                 tt         ss_cold    ss_hot     ff_cold    limit
=====================================  =========  =========  =========  =========  =========
nf_db                                  3.626      3.385      4.746      2.703      4.5
F_rf                                   1.937      1.852      2.450      1.625
F_fold                                 0.0231     0.0186     0.0274     0.0214
of which 3 and 5 LO                    6.5e-6     2.2e-6     1.8e-4     5.1e-6
F_bb                                   0.344      0.310      0.506      0.217
F_bb over 1 to 15 kHz                  0.553      0.519      0.763      0.367
OTA of path 0                          0.112      0.095      0.157      0.071
OTA of path 45                         0.096      0.084      0.101      0.066
OTA of path 90                         0.029      0.028      0.041      0.018
OTA of path 135                        0.046      0.039      0.098      0.023
R_F and the TIAs' other resistors      0.043      0.045      0.076      0.028
recombiner                             0.019      0.019      0.033      0.012
F_bb held on                           0.072      0.072      0.125      0.047
e_n, nV/rtHz                           3.64       2.99       4.04       3.07
noise gain, paths 0, 45, 90, 135       1.92 1.77  1.95 1.84  1.81 1.45  1.80 1.73
                                       0.97 1.22  1.07 1.25  0.93 1.43  0.90 1.02
noise gain, root sum of squares        3.04       3.14       2.88       2.85
conversion gain at 1 MHz, dB           24.91      23.89      24.08      24.66
conversion gain in the channel, dB     24.31      23.48      23.28      24.30
hr3_db, hr5_db                         57.3 54.7  61.3 58.1  45.7 39.2  58.5 55.1
=====================================  =========  =========  =========  =========  =========

The bias mirror adds under 1e-10 to F_bb. The stretch row (3.5 dB at tt)
reads 3.626 dB and is missed. One corner costs 403 s of CPU at ss_hot for
the whole signoff sim call, of which 59 s is the call's own check of the
extracted core (a call of rf_ac takes that long). The four corners' decks
take about 24 CPU-minutes together, ff_cold the longest at about 426 s. hr3_db and hr5_db here are bounds from one 1 us
window with a floor of 17 to 73 uV, and they stand for nothing beyond
their share of F_fold, which stays under 2e-4.

``make hr_noise_gain`` holds the estimate against the running receiver in
the channel. Its record, clocked_noise_gain (benches/hr/clocked_noise_gain.sp,
``receiver_measure rx_hr_noise_gain``), runs lnta_rx_hr with the LO running
for 25.7 us from its operating point and fits every tone over the last
25 us. Each path's Vin_probe_p carries 1 mV at a tone of its own (40, 80,
120 and 160 kHz for paths 0, 45, 90 and 135), path 0's Vin_probe_n carries
rf_noise's 2 MHz, and the source carries -70 dBm at LO + 200 kHz, just
above the channel, and at LO + 1 MHz. The record reads each path's gain
into I, and beside it the gain that path 0's own gains into I and Q give by
the eight-phase symmetry. ``receiver_measure.hr_noise_gain`` sets rf_noise's
figures of the same corner beside them, and takes rf_noise's F_bb again with
the record's root sum of squares and conversion gain in place of its own.
The target fails where rf_noise's root sum of squares or its F_bb reads
below the record. The figures below come from ``signoff sim
signoff/rx_hr.toml clocked_noise_gain --corner tt,ss_hot -j 2`` and
``signoff sim signoff/rx_hr.toml rf_noise --corner tt,ss_hot -j 2`` on
5bc00a4 (extracted core, the path TIAs of section Path TIAs, rf_noise's
running transient still on a 128th of the LO period), with the target's
post run on their folders.

=======  ===============================  ======  ===========  ========  ==============
Corner   Figure                           Record  From path 0  rf_noise  rf_noise
                                                                         against record
=======  ===============================  ======  ===========  ========  ==============
tt       noise gain, path 0               1.470   1.470        1.853     +26.0%
tt       noise gain, path 45              1.836   1.838        1.889     +2.9%
tt       noise gain, path 90              1.135   1.129        1.094     -3.6%
tt       noise gain, path 135             0.246   0.242        1.030     +319%
tt       noise gain, root sum of squares  2.623   2.621        3.043     +16.0%
tt       noise gain, path 0 at 2 MHz      1.839                1.853     +0.7%
tt       conversion gain at 200 kHz, dB   23.68                23.84     +0.16 dB
tt       conversion gain at 1 MHz, dB     23.97                23.95     -0.02 dB
tt       F_bb                             0.326                0.399     +22.4%
ss_hot   noise gain, path 0               1.642   1.642        2.034     +23.9%
ss_hot   noise gain, path 45              2.091   2.103        1.990     -4.8%
ss_hot   noise gain, path 90              1.329   1.332        1.159     -12.8%
ss_hot   noise gain, path 135             0.243   0.220        1.233     +406%
ss_hot   noise gain, root sum of squares  2.982   2.990        3.311     +11.0%
ss_hot   noise gain, path 0 at 2 MHz      2.037                2.034     -0.1%
ss_hot   conversion gain at 200 kHz, dB   22.91                23.06     +0.15 dB
ss_hot   conversion gain at 1 MHz, dB     23.14                23.14     -0.00 dB
ss_hot   F_bb                             0.604                0.692     +14.7%
=======  ===============================  ======  ===========  ========  ==============

The symmetry holds in the channel: paths 45 and 90 read within 0.6% of
what path 0's gains give, and path 135, whose gain into I is the smallest,
within 0.023. The single paths' noise gains move a lot between the channel
and rf_noise's 2 MHz, but the root sum of squares, which is what the four
like OTAs' noise follows, reads 16.0% (tt) and 11.0% (ss_hot) higher at
2 MHz than in the channel. The running conversion gain falls by 0.29 dB
(tt) and 0.23 dB (ss_hot) from 1 MHz to 200 kHz, so rf_noise's figure for
the channel reads 0.15 to 0.16 dB high, and its R_F and recombiner parts
about 4% low. The noise gain's excess outweighs that, and F_bb with the
record's gains reads 0.326 at tt and 0.604 at ss_hot against rf_noise's
0.399 and 0.692, so the estimate errs high. With the record's F_bb the
noise figure at ss_hot would read 4.89 dB, still over the row's 4.5 dB.
Path 0's gain at 2 MHz agrees with rf_noise's within 0.7%, so rf_noise's
0.7 us of settling in that run is enough for it. With the 0.5 us that
rf_noise now allows, its path 0 gain moved by at most 0.05% (tt and
ss_hot). The record took about 115 (tt) and
100 (ss_hot) CPU-minutes on a shared machine, and the target runs its
corners one after another, because two calls of one bench at once share a
run folder. The first run of the record, at tt on 16cea47 with the earlier
path TIAs and -50 dBm RF tones, read F_bb 0.302 against rf_noise's 0.344.

Path 90's held-on gain into I is zero
  The first post read path 90's OTA at I like the others, and at tt it gave
  F_bb 1.7e7. Path 90 feeds only the Q outputs, and its pull on paths 45 and
  135 through their output resistance enters I with opposite signs, so its
  held-on gain into I (2e-10) is the solver's rounding and so is its noise
  there. Its OTA is now read at Q, where its held-on gain is 0.41, and the
  four e_n agree.

A wanted tone at 2 MHz read the channel's conversion gain 1.5 dB low
  The first form put the probe at 1 MHz and the wanted tone at LO + 2 MHz,
  as lnta_rx's rf_noise does. Held on, path 0's TIA input sees C_sh and the
  off couplers, and its transimpedance peaks near 2 MHz (1613 ohm against
  1352 ohm in the channel, tt), while the running one falls
  with frequency (rx_hr_tran reads -1.1 dB from 1 to 2 MHz). Shaped by the
  held-on curve, the 24.05 dB measured at 2 MHz became 22.52 dB in the
  channel, and F_bb read about 0.51 at tt. The wanted tone now lands at
  1 MHz, where the held-on curve rises by 0.6 dB, and the probe moved to
  2 MHz, where the four paths' noise gain is 1.8% above its 1 MHz figure.
  F_bb reads 0.344 at tt. The record shows that the running gain falls from
  1 MHz into the channel as well, so the channel's figure now reads 0.28 dB
  high at tt, while the noise gain at 2 MHz reads 12.9% high, and F_bb errs
  high overall.

The record's first post failed its settling test at tt
  The post asks the fit's residue at I to hold its 1 us averages within a
  tenth of the smallest probe tone there, as lnta_rx's record does. Path
  135's tone reaches I at only 0.25 mV, and the products of the tones
  (240 kHz to 1.8 MHz, each under 30 uV) moved the 1 us averages by 26 uV,
  so the post failed a settled run. The 5 us averages, which hold a whole
  period of 200 kHz and several of each product, keep within 3.9 uV, and
  the post now judges those. The tt figures come from the post run again on
  the same run folder.

The nf row misses at ss_hot
  At ss_hot F_rf is 2.450 and F_fold 0.027, which leaves 0.341 of F_bb for
  the 4.5 dB row, and F_bb reads 0.506. The four OTAs take 0.397 of it,
  R_F 0.076 and the recombiner 0.033, so the row would hold with the OTAs'
  noise 42% lower (e_n near 3.1 nV/rtHz at the same noise gain) or their
  running noise gain 24% lower. The TIAs are not changed here. The row stays
  pending at 4.746 dB with this analysis, and it holds at tt, ss_cold and
  ff_cold.

The path TIA change cost 0.26 dB at ss_hot
  With tia_ota_hr's compensation between the halves of its first stage and
  its tail at L 2 (section Path TIAs), rf_noise at ss_hot reads 5.009 dB
  against the 4.746 dB above. F_rf and F_fold stay at 2.450 and 0.027,
  while F_bb rose from 0.506 to 0.692: the four OTAs take 0.578, their
  running noise gain into I (root sum of squares) is 3.31 against 2.88, and
  e_n is 4.14 nV/rtHz against 4.04 (``signoff sim signoff/rx_hr.toml
  rf_noise --corner ss_hot`` after the merge of the path TIA change, with
  the transient at a 128th of the LO period). The same step at tt on the
  earlier TIA read 3.632 dB against 3.626, so the rise is the TIAs'. The
  change is kept, because the HR3 rows over the mismatch samples and the
  starts at ff_cold need it, and the nf row at ss_hot was missed before it.

Three attempts at the nf row at ss_hot
  The path OTA's own noise was taken apart first. In the held-on .noise of
  rf_noise at ss_hot (the as-drawn run of the second table), the loads M3P and M3N make 51% of
  the OTA's input noise over 1 to 90 kHz, the input pair 40% and the output
  stage and the rest 9%. The pair runs at 14.5 /V of gm/Id (5.64 mS at
  0.39 mA a side), well short of weak inversion, so a larger pair still buys
  gm at the same current. Held-on hand runs of rf_noise's deck without its
  transient, in copies of the ss_hot run folder with tia_ota_hr edited in
  cells.spice, gave the OTA's e_n over 1 to 90 kHz at ss_hot as follows
  (4.137 nV/rtHz as drawn).

  ===========================================================  ===============
  tia_ota_hr changed                                           e_n, nV/rtHz
  ===========================================================  ===============
  pair at L 1, same width                                      4.215
  pair 12 x 960/2 um                                           3.723
  pair 24 x 960/2 um                                           3.467
  pair 24 x 960/4 um                                           3.669
  loads, M6 and M8 at W 14 um (higher Vov)                     4.303
  loads, M6 and M8 at W 7 um                                   8.672
  loads, M6 and M8 at W 56 um                                  4.287
  loads, M6 and M8 at 56/16 um                                 3.975
  tail 96 units, loads 24, M7 24 units, M10 8 units            3.879
  the last line with the pair 24 x 960/2 um and loads 56/16    3.063
  ===========================================================  ===============

  A narrower load raises its flicker more than it lowers its thermal noise,
  and at W 7 um the pair leaves saturation. Loads of 56/16 um put four times
  the gate on xa and cmx, which set the compensation and the first stage's
  common mode after a start, for 8% of noise power, so they were not carried
  on. The three attempts are the levers with the largest gains: the pair's
  current, the pair's size, and R_F against the running mixer's impedance. Six phases
  were judged by analysis (next note). Each attempt was committed on the
  branch and reverted after its runs. Every figure comes from ``signoff sim
  signoff/rx_hr.toml BENCH --corner ss_hot,tt -j 2`` (rf_noise and loops),
  ``--corner tt`` (power_split, and hr_weights with its 20 mismatch samples)
  and ``model --corner ss_hot,tt -j 2``, with the merged extracted core and
  the mixer, TIAs, recombiner and bias as schematics.

  ========================================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
  Attempt                                   Commit   nf, dB   nf, dB   F_bb     e_n      noise    power    DM PM    CM PM    HR3 w.   IIP3
                                                     ss_hot   tt       ss_hot   ss_hot   gain     tt, mW   deg      deg      tt, dB   ss_hot
  ========================================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
  as drawn                                  5bc00a4  5.009    3.728    0.692    4.137    3.31     33.37    61.0     95.1     45.2     -5.89
  1: tail 96, loads 24, M7 24, M10 8 units  12ee40a  4.901    3.651    0.615    3.879    3.25     33.74    64.2     115.9    45.1     -7.43
  2: pair 24 x 960/2 um, same current       c16c3eb  4.826    3.579    0.561    3.467    3.47     33.39    55.7     98.7     44.7     -8.35
  3: 1 and 2, R_F, C_F and C_sh by 1.5      8fff242  4.469    3.330    0.322    3.214    4.00     33.76    62.8     -171.0   43.4     -15.46
  ========================================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======

  The noise gain is the running root sum of squares of the four OTAs' gains
  into I, and e_n is path 0's OTA over 1 to 90 kHz, both from rf_noise at
  ss_hot. DM PM is the worst held-on differential margin of the four paths at
  ss_hot and tt and CM PM the worst common-mode one (rows at least 45
  degrees), HR3 w. the worst of the 20 samples of hr3_weights (row at least
  40 dB), and IIP3 the model's in-band IIP3 (row at least -10 dBm). The
  as-drawn margins and HR3 come from the tables of section Path TIAs, on the
  same circuits.

  Attempt 1 puts the power row's room and 0.1 mA a TIA from the pull-ups
  into the pair. The pull-ups copy the opposite sink twice instead of 2.67
  times, M10 shrinks with the excess that it sinks, and the loads grow with
  the pair, so that M6 keeps its current. e_n falls by 6% and F_bb by 11%,
  and power_split keeps 0.26 mW under the row. M10's current sets the CM
  loop gain, so that of paths 45 and 135 at 100 kHz fell from 3.9 to 0.8 dB
  (tt). Attempt 2 lifts the pair's gm by 18% at the same current and cuts
  its flicker, for an e_n 16% lower. The pair's gate grows from 32 to 107 pF
  a device, which raises the running noise gain at the 2 MHz probe by 5%,
  costs about 6 degrees of held-on DM margin, and lowers rf_noise's hr5_db
  at tt from 61.4 to 45.9 dB (a bound from one window, judged by no row).

  Attempt 3 meets the nf row at ss_hot, and at tt it reads 3.330 dB, under
  the stretch row's 3.5 dB. It gets there because the larger R_F raises the
  signal by 1.5 while the OTAs' noise gain rises only from 3.47 (attempt 2)
  to 4.00. It misses two locked rows, so it can't be kept. The running conversion gain is 3.3 dB higher, and the TIAs' larger
  swing takes the model's IIP3 to -15.46 dBm at ss_hot and -9.17 dBm at tt.
  Attempts 1 and 2 alone already cost 1.5 and 2.5 dB of it at ss_hot. The
  CM loop of paths 45 and 135 stays near 0.8 dB from 100 kHz to 10 MHz, and
  loops reads its margin as -171.0 degrees at tt and -167.4 degrees at
  ss_hot. R_F is the one lever that closed the row, and the IIP3 row bounds
  it. R_F 1.5 times larger on attempt 2 alone would leave F_bb near 0.36
  (scaled from the parts above), still over the 0.341 that the row allows,
  with an IIP3 below attempt 2's -8.35 dBm. The circuits of main are
  therefore kept, because attempt 2 still misses the row by 0.33 dB, takes
  2.5 dB of the model's IIP3 and 6 degrees of DM margin at ss_hot, and
  more than triples the pair's gate. The best figure with every row that
  was run still met is attempt 2's 4.826 dB. rx_tran, rx_preset, rf_ac, rf_balance and
  rf_blocker were not run on any attempt, nor any attempt at ss_cold or
  ff_cold.

Six phases with three TIAs reject no 5 LO
  With paths at 0, 60 and 120 degrees, I = v0 + (v60 - v120)/2 cancels the
  3rd harmonic, but cos(5 x 60) and cos(5 x 120) are 0.5 and -0.5 again, so
  the 5th and 7th harmonics reach I with the fundamental's weights. A
  one-sixth pulse converts its 5th harmonic at 1/5 of its fundamental, so
  HR5 would be 14.0 dB against the project's 40 dB rows (hr5 and
  hr5_weights), and blockers near 5 LO would pass as on lnta_rx. The folding
  rises as well. From the held-on .noise of the as-drawn rf_noise run at
  ss_hot (i_d noise at 5 and 7 LO over the source's own at the LO, 1.098 and
  0.864), F_fold becomes 1.098/25 + 0.864/49 = 0.0615 against 0.0272 with
  7 and 9 LO at 1/49 and 1/81. That leaves 0.307 for F_bb at ss_hot, where
  three TIAs would free one TIA's 1.320 mA (2.38 mW at tt), so that each of
  three could draw about 1.88 mA with the row's room. No six-phase circuit
  was built, because it can't hold the hr5 rows.

CI with both receivers' transients
  The clean-clone run of e6d9767 took 3109 s of wall time and 341
  CPU-minutes (user and system time, as .ci/run prints them) on 8 cores.
  signoff/rx.toml and signoff/rx_hr.toml each took about 2880 s for their
  rows, beside the drawn core's configuration and the tests (919 s beside
  the sign-off). With 16 slots for every configuration about 40 runs shared
  the 8 cores. The four ir_drop runs of signoff/lnta_core.toml then spent
  15 minutes in the resistance extraction, which takes 2.5 minutes alone,
  and ran out of their 30 minutes, so the core's sign-off failed. The
  bench now has 60 minutes. The run is over the 30 minutes and the 200
  CPU-minutes that CI aims at, and not fixed here.

Blocker at 3 LO + 1 MHz on the wanted channel
  hr_blocker (both configurations, ``make hr_blocker``) puts a -50 dBm
  wanted tone at LO - 1 MHz and a -30 dBm blocker at 3 LO + 1 MHz, which
  lands at -1 MHz as well, in the sideband V_I + j V_Q of the wanted tone.
  Two runs, with and without the blocker, give the blocker's part as the
  change of that sideband. lnta_rx's figures come from ``signoff sim
  signoff/rx.toml hr_blocker`` at tt and ss_hot on 56e2a20, and lnta_rx_hr's
  from ``signoff sim signoff/rx_hr.toml hr_blocker --corner tt,ss_hot`` on
  5bc00a4, whose circuits and benches are those of 56e2a20. Both run on the
  extracted core.

  ===================================  ============  ============  ============  ============
  Figure                               lnta_rx, tt   lnta_rx,      lnta_rx_hr,   lnta_rx_hr,
                                                     ss_hot        tt            ss_hot
  ===================================  ============  ============  ============  ============
  wanted tone at each output, uV       29552         26373         28032         24835
  blocker's part, uV                   77095         57509         296.2         199.7
  blocker over wanted, dB              +8.3          +6.8          -39.5         -41.9
  rejection at the RF pin, dB          11.7          13.0          59.4          61.6
  ===================================  ============  ============  ============  ============

  lnta_rx passes the blocker 7 to 8 dB above the wanted tone, 12 to 13 dB
  under its 20 dB lead at the pin, which is a 25% mixer's 9.5 dB for the
  3rd harmonic and the LNTA's roll-off from 960 MHz to 2.88 GHz. lnta_rx_hr
  puts it 39.5 to 41.9 dB under the wanted tone. The one run of lnta_rx_hr
  at tt on 813a363, before the path TIA change and with a step that the
  truncation error set, read -36.0 dB.

PVT trim
--------

The noise follows T/gm of the unit, so the nf row misses at ss_hot on both
receivers (5.77 and 5.00 dB) and at held-out points where gm/T is low. The
trim was planned as twin segments: where the sensor gm_sense reads the
unit's gm/T under its threshold, every segment gets a twin group of its own
size (12 gmn and 2 gmp units for segment 0, 6 and 1 for segments 1 and 2),
on when trim is high and its segment is on, so that both banks double, the
gain steps keep their unit ratios in both states and gmn/gmp stays 6.0. Am
and Rf are not trimmed. The TIAs step R_F down and their output stages up in
the trimmed state (TIA trimmed state, below), and a switched part of C_lag
holds the phase balance. The twin groups did not land, because their off
state, once drawn, costs more at tt than the noise row has (The drawn twins,
below). The sixth form keeps every bank unit doubled and always on, on a
core supply vcore that core_feed feeds from vdd through about 51 ohm, which
the trim bypasses (Supply form, drawn, below). It is built with the sensor
in both receivers and the TIAs' R_F strips on the same trim on branch
integrate, which main keeps in its history but not in its tree, because
its starts at ss_hot do not settle in their windows after the trim edge and
its sensor takes CI over its CPU budget (Why the form is not landed,
below). main's receivers and benches are still untrimmed, and the sensor
stays in its own testbench.

Choice of the form
~~~~~~~~~~~~~~~~~~

The form was chosen from what-ifs on copies of sign-off run folders of
07a9ac3 (merged extracted core, the twins added as devices in cells.spice
with headers and footers of their own and no wiring of their own). The first
constraint is the off state at tt, which every point that does not trim
runs in.

====================================================  =======  =====  =====  ===========
Off state at tt (rf_noise)                            nf_db    F_rf   F_bb   OTA noise
                                                                              gain
====================================================  =======  =====  =====  ===========
main (no twins)                                       4.340    1.945  0.520  4.02
main, C_gn's plate on gate_n                          4.354    1.949  0.523  4.02
twins off, C_gn 15 pF, plate on rf                    4.489    1.986  0.581  4.15
twins off, C_gn 27 pF, plate on gate_n                4.439    1.975  0.565  4.14
twins off, C_gn 33 pF, plate on gate_n                4.429    1.975  0.563  4.14
as above, off units' sources clamped to the far rail  4.430    1.974  0.563  4.15
as above, C_lag 0.6 + 0.3 pF (17.3 and 12.3 um)       4.352    1.970         4.00
as above, C_lag 0.6 + 0.13 pF (17.3 and 8 um)         4.309    1.968         3.91
====================================================  =======  =====  =====  ===========

The off twins cost 0.15 dB at tt with the couplers of main, as the plan's
what-if found. A larger C_gn gives back the gate division that the off gates
take (0.06 dB). Clamping an off unit's sources to the far rail, so that its
channel is off rather than at threshold, gives nothing, so the cost is not
in the off gates' channel charge. The rest is the off units' drains on
out_n, which act as part of C_lag: the OTA's noise gain with the LO running
rises with the capacitance that the mixer switches, so C_lag gives up what
the drains add. C_lag of 0.9 pF (one unit of 17.3 um and one of 12.3 um)
brings the untrimmed noise at tt back to main's, within the plan's 0.05 dB.
The phase balance pays for it at ss_cold, which never trims: sample 9 reads
22.2 degrees (0.65 dB) against 19.7 degrees on main, and 23.3 degrees with
the 8 um unit, so the 12.3 um unit was kept.

In the trimmed state the phase moves the other way, because eight gmp gates
load am_out and the gmn bank's output resistance halves. At ss_hot, sample 9
of rf_balance, with C_lag 0.9 pF on and a switched part added:

===========================  ==========  ==========  =======  ======================
Switched part of C_lag       phase, deg  gain, dB    nf_db    conversion gain, dB
                                                     (R_F     (rf_noise's running
                                                     scaled)  transient)
===========================  ==========  ==========  =======  ======================
none                         25.82       0.765
0.3 pF (12.3 um)             23.89       0.608       4.376    22.40 (R_F / 1.82)
0.45 pF (15 um)              23.04       0.519       4.416    22.45 (R_F / 1.8)
0.6 pF (17.3 um)             22.23       0.424       4.462    22.27 (R_F / 1.82)
1.2 pF (two of 17.3 um)      19.81       0.034       4.680    21.27 (R_F / 2)
1.8 pF (three of 17.3 um)    18.32       0.378
===========================  ==========  ==========  =======  ======================

Untrimmed, ss_hot reads 5.773 dB with a conversion gain of 22.14 dB. Every
0.15 pF of the switched part costs about 0.045 dB of nf in the trimmed state
and buys about 0.85 degrees. We chose 0.45 pF, which keeps about 2 degrees to the
25 degree row and about 0.08 dB to the 4.5 dB row. The plan's 4.3 dB budget
for the trimmed noise is not met by any point of the table that holds the
phase row with margin.

Three other forms were tried as attempts and not kept:

- Am trim with a switched Rf strip that holds gm_Am Rf (Am 20 units, Rf 258
  to 196 ohm at ss_hot): 4.844 dB with C_lag's part at 0.6 pF and R_F / 1.6,
  against 4.437 dB without the Am units. A lower Rf raises Rs/Rf, the Rf
  noise, and moves the cancellation ratio Rf/Rs + 1 from 6.2 to 4.9, away
  from the banks' 6.0.
- Banks x2 with R_F kept: 4.637 dB with the 1.2 pF part and a conversion
  gain 4.05 dB over untrimmed (Gm ratio 1.59), which the swing budget does not
  allow.
- Forward body bias and a regulated core supply were not run again. The
  plan's what-if gives 5.47 dB at ss_hot for 0.45 V of forward bias, and a
  regulated supply lowers tt's gm, where tt at 1.7 V already misses.

S11 in the trimmed state at ss_hot reads -10.51 dB (what-if, rf_ac), from
-14.54 dB untrimmed, because the gmn twins' gates reach rf through C_gn;
this misses the plan's -11 dB budget and meets the specification's -10 dB.
Untrimmed at ff_cold the off twins take S11 from -11.49 to -10.95 dB.

TIA trimmed state
~~~~~~~~~~~~~~~~~

tia and tia_hr have a trim pin. With trim high a res_high_po strip of R_F's
width and a part of C_F, both on one nfet_01v8 switch at the OTA input end,
where there is no swing, divide R_F and multiply C_F by trim_ratio (1.7 for
tia, 1.8 for tia_hr), so that the conversion gain and the output swing hold
when the banks double. The ratio is set from the running conversion gain of
rx_tran on what-if cores with the banks doubled at ss_hot (29.48 dB
untrimmed, 28.14 dB at a ratio of 2 and 29.57 dB at 1.7 on lnta_rx; 28.72,
27.87 and 28.81 dB at 1.8 on lnta_rx_hr), not from the Gm ratio, which the
off units and the switched part of C_lag make less than two. tia_ota and
tia_ota_hr double their output stages with trim (copies of M6 to M10 on
switched gates, held at vss while trim is low) and switch in a compensation
branch for the doubled gm2 and the larger feedback factor of the doubled
C_F: a Miller branch in tia_ota and a larger shunt branch across the first
stage's halves in tia_ota_hr. Both receivers hold trim low, so every row of
this landing judges the untrimmed cells; the loops decks take trim=1 from
``--at`` for the trimmed margins, which no row judges yet.

The drawn twins
~~~~~~~~~~~~~~~

The 28 twin units were drawn into the gm row (n12 p2 n12 p4 n12 p2 n12 with
the twins interdigitated, each group on its segment's centroid), with shunt
loads for trim groups 1 and 2 and a switched part of C_lag of two 0.6 pF
units behind nfet_01v8 switches of 2 x 100/0.15 um. The row's buses then run
twice as far, and the extraction of that layout gives out_n 500 fF of wiring
(257 fF on main), out_p 185 fF (91), gate_n 429 fF (226) and gate_p 115 fF
(65), on top of the twins' own drain and gate capacitance that the what-ifs
above counted. The untrimmed noise at tt on that extracted core, rf_noise
in a copy of its run folder:

=====================================================  =======  =====  =====  =========  ==========
Drawn twins off, tt                                    nf_db    F_rf   F_bb   OTA noise  conversion
                                                                                gain       gain, dB
=====================================================  =======  =====  =====  =========  ==========
C_lag 1.2 pF, part 1.2 pF off (as drawn), C_gn 33 pF   4.709    2.017  0.713  4.50       23.42
C_lag 0.9 pF, part 0.45 pF off, 40 um switch           4.591    2.010  0.642  4.32       23.56
the same with C_gn 15 pF                               4.677    2.029  0.671  4.32       23.38
C_lag 0.73 pF, part 0.45 pF off, 40 um switch          4.541    2.007  0.613  4.23       23.61
C_lag 0.6 pF and no part                               4.496    2.004  0.587  4.15       23.66
=====================================================  =======  =====  =====  =========  ==========

Main reads 4.340 dB there. No choice of C_lag keeps the row at tt with
margin, and the last line already gives up the phase balance. S11 misses
too: at ss_hot trimmed (rf_ac) it reads -9.81 dB with C_gn 33 pF, where the
specification asks for -10 dB, and -10.69 dB with C_gn 15 pF, which costs
0.09 dB of nf at tt; more Am units with the Rf strip that holds gm_Am Rf help
S11 (Am 18 units with C_gn 33 pF -11.07 dB, Am 17 with C_gn 15 pF -11.76 dB)
but cost nf, as the table above shows. Untrimmed at ff_cold the drawn twins
take S11 from -11.49 to -10.63 dB.

The final drawn version, checked by ``signoff run signoff/lnta_core.toml``
(DRC, LVS and its layout fault pass), read 4.78 dB at tt untrimmed with its
own C_lag (main 4.34 dB), S11 -12.87 dB at tt, and rc_gm 28.61 mS at ss_hot
on the resistance-extracted core, under that row's 30 mS. What-ifs on its
rf_noise run folder at tt put 0.23 dB of the 0.44 dB on the 28 off units,
0.13 dB on the wiring that stays on the shared nets, 0.05 dB on the switched
part of C_lag and about 0.03 dB on the trim loads. Its area was 61,972 um2.

So full twins do not fit the off-state budget once drawn, as the plan's
estimate of about 0.005 dB an off bank unit warned. The trim groups were
therefore not landed, and the nf row at ss_hot stays pending on both
receivers. What did land is the part of the trim that does not load the RF
path: the sensor (section gm/T sensor), the trim logic in gain_control
(section Gain-step logic) and the TIAs' trimmed state with trim held low in
both receivers (TIA trimmed state, above). The next form to try keeps the
off units off the output buses and the rf node: each trim group's drains on
a bus of its own, joined to out_n or out_p by one switch near the pin, which
carries only the group's signal current (an inverter's DC drain currents
cancel) and adds no current noise, because it sits in series with a current
source; and twins of higher gm per gate area (pfet at L 0.15 um), so that
fewer off gates sit on gate_n.

Switched twin groups
~~~~~~~~~~~~~~~~~~~~

That next form was tried as a what-if on copies of the run folders of
``signoff sim signoff/rx.toml BENCH --corner C`` at 890ddd7 (merged
extracted core, ngspice with the run's own start-up file). The twins were
plain units (24 gmn and 4 gmp, no source switches) on a gate bus and a drain
bus of their own. A transmission gate of nfet_01v8_lvt and pfet_01v8 at L
0.15 um joined the gate bus to gate_n (200 um each, a sixth of that for
gmp), another joined the drain bus to out_n (60 um each), and a small nfet
held the gate bus at vss while off. C_lag had a switched 15 um part and the
TIAs took trim high in the trimmed state.

=========================================  =======  ========  ========
Switched twin groups (what-if)             nf_db    Gm, mS    S11, dB
=========================================  =======  ========  ========
main, tt                                   4.341    52.6      -14.06
off, tt                                    4.414
off, ff_cold                                                  -11.42
main, ss_hot                               5.774    37.6      -14.54
trimmed, ss_hot                            5.621    52.0      -9.20
trimmed, ss_hot, drain switches 600 um              55.7      -9.42
=========================================  =======  ========  ========

Full twins with their drains straight on out_n read 67.5 mS trimmed at
ss_hot. The switches cost in both states, because an on switch carries its
channel capacitance (about Cox W L) at both ends, so its R C product is
fixed by L (about 3 ps at 0.15 um). At 200 um the gate switch still gives
5% of the output noise, and at 1000 um its channel capacitance on gate_n
took S11 to -4.5 dB. The drain switch has no noise of its own, but at a
width that keeps its channel capacitance off out_n it drops a quarter of the
twins' current. The form was not taken further.

A regulated supply for doubled banks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's alternative is a core supply that a replica sets, so that no unit
is ever off. With the banks doubled, the supply at tt can sit low enough
that the doubled banks draw less than the single ones at 1.8 V, and at
ss_hot it runs in dropout at the full supply. The what-ifs took an ideal
source vcore for the units (the same run folders, no regulator). In the
schematic what-ifs every bank device and its switch had twice its
multiplier, with Am either doubled on vcore or left as it is on vdd.

=================================  ======  =======  ========  ========
Doubled banks on vcore             vcore   nf_db    Gm, mS    S11, dB
(schematic multipliers)            V
=================================  ======  =======  ========  ========
Am doubled, tt                     1.35             51.3      -11.86
Am doubled, tt                     1.36    4.660
Am doubled, tt                     1.45    4.134    68.1      -11.31
Am doubled, ss_hot                 1.60    4.371    73.3      -11.74
Am doubled, ss_hot                 1.70    4.030    85.2      -11.22
Am doubled, ff_cold                1.30             54.5      -10.93
Am on vdd, tt                      1.45    4.135    62.8      -12.32
Am on vdd, ss_hot                  1.70    4.357    66.6      -11.30
=================================  ======  =======  ========  ========

On the same schematic multipliers with Am on vdd and main's C_lag of
1.2 pF, sample 9 of rf_balance reads 19.6 degrees at tt (1.45 V), 23.5 at
ss_cold (1.55 V), 24.4 at ss_hot (1.70 V) and 15.0 at ff_cold (1.30 V),
with the gain imbalance under 0.3 dB. With Am doubled on vcore the gain
imbalance reaches 3.5 dB at ss_hot. A regulator with no bandwidth at RF
(its output through 1 mH) and 50 pF of decoupling on vcore reads Gm
62.76 mS at tt against 62.84 mS on the ideal supply, so the banks need
little decoupling at RF.

At tt and 1.4 V the doubled banks and Am draw 8.26 mA from vcore, against
13.17 mA for main's core at 1.8 V, so the power row would gain room rather
than lose it. The same form was then run on the drawn twin core of branch
trim_core (its extraction, with every twin group enabled with its own
segment and the trim loads off), which carries the doubled wiring that sank
the switched form.

=====================================================  ======  =======  =======  ========  ==========
Drawn doubled banks on vcore, Am on vcore              vcore   nf_db    Gm, mS   S11, dB   phase, deg
unless noted                                           V                                   (sample 9)
=====================================================  ======  =======  =======  ========  ==========
C_lag 1.2 pF and the 1.2 pF part off, tt               1.50    4.379    57.7     -10.64
the same, ss_hot                                       1.70    4.675    63.5     -10.49
C_lag 1.2 pF, no part, tt                              1.50    4.349
the same, ss_hot                                       1.70    4.632
C_lag 0.6 pF, no part, tt                              1.50    4.216    58.4     -10.60
the same, ss_hot                                       1.70    4.445    64.3     -10.41
C_lag 0.6 pF, ss_cold                                  1.50             34.1     -8.20
C_lag 0.6 pF, Am on vdd, tt                            1.45             61.0     -11.75    22.86
the same, ss_cold                                      1.55                                27.63
the same, ss_cold                                      1.60             57.3     -12.22
the same, ss_hot                                       1.70             64.3     -10.41    29.03
the same, ff_cold                                      1.35             63.2     -10.67    17.75
C_lag 1.2 pF, Am on vdd, ss_cold                       1.55                                24.29
=====================================================  ======  =======  =======  ========  ==========

Main's phase reads 15.9, 19.7, 18.5 and 13.4 degrees at tt, ss_cold,
ss_hot and ff_cold on sample 9. With Am on vcore, Am loses its gm with the
supply and the match goes (ss_cold at 1.5 V), so Am must stay on vdd. The
noise row then holds at tt and ss_hot only with C_lag at 0.6 pF, where the
phase row misses at ss_cold and ss_hot, and with the 1.2 pF that holds the
phase, ss_hot reads 4.63 dB. S11 keeps about 0.4 dB to its row at ss_hot.
So the supply form moves the problem from the off state to the doubled
banks themselves, which load am_out with twice the gmp gates and halve the
gmn bank's output resistance, the two causes of the phase shift named
above. With the drawn twins, the Am trim and forward body bias, five forms
of the trim are now recorded, and none holds the noise, phase and S11 rows
together on a drawn core. The supply form is the nearest. On schematic multipliers it
holds all three rows with Am on vdd (4.14 dB at tt, 4.36 dB at ss_hot, 24.4
degrees), so what the drawn core adds is its wiring, about 0.28 dB at
ss_hot. Making it close needs a layout of the doubled bank whose shared
wiring stays near main's, a supply that holds gm/T (so that the hot corners
run in dropout and the cold ones near 1.3 to 1.6 V), and a phase margin
that does not come from more C_lag on out_n, where every picofarad raises
the OTA's noise gain with the LO running.

A core supply that the trim bypasses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply form needs no servo if the core supply comes through a resistor
and the trim bypasses it. Inverter units draw more current where they are
strong, so a series resistor drops more there, and the core supply settles
lower at the fast and cold corners and higher at the slow ones. Where the
sensor reads a weak gm/T, trim switches a pfet across the resistor and the
banks run at the full supply. This uses the sensor, the trim register and
the TIAs' trim pin that landed, and no unit is ever off. The what-ifs below
took main's extraction with every bank device and its switch at twice its
multiplier (so main's wiring, as a drawn bank of units twice as tall would
keep it), Am on vdd, 50 ohm from vdd to vcore with 100 pF on vcore, and
C_lag raised by one 12.3 um unit (0.3 pF). The bypassed state is vcore at
the full supply.

=======================  ======  =======  ======  ========  ==========  ========
Resistor-fed core        vcore   nf_db    Gm, mS  S11, dB   phase, deg  supply,
supply (what-if)         V                                  (sample 9)  mA
=======================  ======  =======  ======  ========  ==========  ========
tt                       1.463   4.140    63.9    -12.37    18.2        16.5
ss_cold                  1.535            49.3    -13.71    21.1        10.2
ff_cold                  1.474   3.191    82.2    -10.86    15.6        20.9
ss_hot, not bypassed     1.444   5.398                                           13.2
ss_hot, bypassed         1.700   4.452    66.6    -11.30    22.2
the same, TIA trim high  1.700   4.631
bypassed, OTA tails x2   1.700   4.144
the same, TIA trim high  1.700   4.276
=======================  ======  =======  ======  ========  ==========  ========

Gm and S11 at ss_hot bypassed come from the same run without the added
0.3 pF. The supply current is the whole receiver's from vdd, against
18.3 mA on main at tt, so the power row gains about 3 mW. At ss_cold an ideal 1.55 V
supply reads 3.50 dB. At ss_hot the running conversion gain is 23.80 dB
not bypassed and 26.54 dB bypassed, against 25.52 dB at tt, and the TIAs'
trim at its landed ratio of 1.7 takes it to 21.88 dB and costs 0.18 dB of
noise, because R_F's share of F_bb grows. So the bypassed state would want
a TIA ratio near 1.37, if any, and even without it ss_hot keeps only
0.05 dB to the noise row before the taller units' own wiring. That margin,
the resistor's corner (which moves vcore at the slow corners) and the
decoupling's area are what this form must still answer. The baseband gives
the margin back: with tia_ota's first-stage tail doubled in the bypassed
state (XMT at twice its multiplier, what-if, no loop run), F_bb falls from
0.47 to 0.25 and ss_hot reads 4.14 dB, or 4.28 dB with the TIA trim high.
At ss_hot the doubled tails add about 6.4 mA for the two TIAs, which the
power row, judged at tt, does not see. But the OTA's compensation must
follow its gm: the loops bench at ss_hot on a copy with the tail doubled
reads the TIA loop's margin at 33.7 degrees with trim low and 16.2 degrees
with trim high, against 65.3 and 69.4 degrees as built. Doubling CC and
the trim branch's CCT as well leaves it at 15.5 degrees, so more Miller
capacitance is not the cure. The output stage's M6 and M8 take their gates
from xa and xb, whose level the first stage's loads set, so the tail
also moves the output stage's bias, and a trimmed tail needs the first
stage redesigned with it. The banks cannot grow much further
instead, because S11 at ss_hot bypassed reads -10.07 dB with the banks at
2.5 times and -8.95 dB at 3 times.

The same what-if on copies of the trim map's rf_noise run folders (section
The trim map, below) shows where the form would need the bypass on
lnta_rx. Not bypassed, with the resistor, tt at 1.9 V and 55 C reads
4.32 dB (4.52 on main), ss at 1.9 V and 55 C 4.35 (4.63), ff at 1.9 V and
55 C 4.52 (4.65), tt at 1.8 V and 40 C 4.32 (4.53), tt at 1.9 V and 85 C
4.72 (4.94), ss at 1.7 V and 27 C 4.62 (4.97) and tt at 1.7 V and 55 C
4.79 (5.04). Bypassed, tt at 1.9 V and 85 C reads 3.86 dB and tt at 1.7 V
and 55 C 3.88 dB. With the threshold near 9.0 uS/K, the points under it
would run bypassed (three of them were run bypassed: these two and
ss_hot), the points above it that were run meet without the bypass except
ff at 1.9 V and 55 C (9.45 uS/K, 0.02 dB over), and tt at 27 C
(9.74 uS/K) stays unbypassed for the power row. The sensor's threshold
would move from 7.64 to about 9.0 uS/K, and the resistor would come down
a little from 50 ohm for the points just above it.

The sensor in the receivers
~~~~~~~~~~~~~~~~~~~~~~~~~~~

This subsection describes branch integrate, not main's tree.

Both receivers carry gm_sense, fed from ib_s of their bias mirror, and have
three pins for it after seg_en_1:

==========  =========  ===================================================
Pin         Direction  Description
==========  =========  ===================================================
sense_en    input      gain_control's sense window, which powers the sensor
weak        output     the sensor's decision, into gain_control's weak
trim        input      gain_control's trim register, to core_feed and to
                       the TIAs' R_F strips
==========  =========  ===================================================

So lnta_rx is ``rf_in lo_0 lo_90 lo_180 lo_270 bb_ip bb_in bb_qp bb_qn
seg_en_0 seg_en_1 sense_en weak trim ibias vdd vss``, and lnta_rx_hr has the
same pins with its eight LO phases.

Every receiver bench first finds an operating point with sense_en high
(``sense=1`` in benches/common/gain_enables.spice). It prints the decision
as trim and the comparator's input (out_high - out_low) as sense_compare_mv,
puts the decision on the receiver's trim pin through ``sensed_trim``, and
runs its analysis with sense_en low. The decks that build the receiver from
its blocks (loops, power_split, supply_leads, linear_tones and cm_patterns)
carry the sensor and print the decision too, and have no trim pin. core_ac
and the model's decks run with the sensor off and trim low, as in reception.
No bench takes trim from its corner's name.

The starts run the chip's sequence. Reset is released 50 ns after the ramp,
sense_en is high for 12 cycles of the 26 MHz clock, and an XSPICE flip-flop
that stands for the trim register takes weak at the window's last edge and
drives the trim pin through 500 ohm. That holds for both starts of lnta_rx's
rx_tran and for rx_tran and rx_preset of lnta_rx_hr. Each start deck first
runs an operating point with sense_en high at the steady supply and prints
it as trim_op, and the post (``receiver_measure.trim_decision``) fails when
a start's register differs from it, when sense_en never rose, or when it is
still high at the end. The starts need ``set xtrtol=100``, because XSPICE
lowers trtol to 1 for the whole circuit once any A device is in it.
gain_step takes weak from the receiver into the co-simulated gain_control
and drives the trim pin from its trim output, and its post prints trim and
the comparator's input at the window's last point. The trim map prints the
receiver's own decision from rf_noise, rf_ac and rf_balance beside the
sensor bench's weak (The trim map, below).

Merged instances
  The sensor now simulates one instance for each group of parallel devices.
  The kit's MOSFET subcircuits (nfet_01v8, nfet_01v8_lvt, pfet_01v8 and
  pfet_01v8_lvt) divide their threshold mismatch by sqrt(l w mult), and the
  pnp subcircuit divides its bf and is mismatch by sqrt(mult). So one
  instance with mult and m both at N has the spread of N units in parallel,
  while m alone would give all N one unit's draw. gm_sense_unit takes a
  ``units`` parameter into mult of its four devices, which the kit's symbols
  also write as m. The trip pair is xt at units=2, the arrays are xh and xl
  at units=4, and the pnp are Q1 at m=4 and Q2 at m=32. The nominal circuit
  is unchanged (at tt the reading is 9.7408 uS/K and the threshold
  7.6428 uS/K before and after), and the sensor's rows and its error budget
  were run again on the merged netlist (section gm/T sensor).

  ===========================  =========  ======
  Kit instances in gm_sense    first cut  merged
  ===========================  =========  ======
  MOSFETs                      85         57
  pnp_05v5                     36         2
  res_high_po                  21         21
  all                          142        80
  ===========================  =========  ======

What the sensor costs
  A first sensed state with the first cut's netlist (b5c3a59) ran once in a
  clean clone, met every row that main meets and took CI to 205
  CPU-minutes, and was taken out again. An off MOSFET costs ngspice as much
  as an on one. Over 0.3 us of
  rf_noise's running transient at tt (a copy of the run folder, ngspice
  alone), the receiver took 47,299 iterations and 13,832 time points without
  the sensor and 47,344 and 13,832 with it, so the sensor adds no steps, only
  its device evaluations. The same copy over 0.1 us, one change at a time:

  ===============================================  =======  ============
  0.1 us of rf_noise's running transient, tt       CPU, s   load time, s
  ===============================================  =======  ============
  no sensor                                        8.65     5.73
  the first cut's sensor (142 instances)           13.81    9.02
  merged sensor (80 instances)                     13.06    8.49
  merged, res_high_po as plain resistors           12.45
  merged, no pnp                                   13.13
  merged, ``option bypass=1`` before the tran      9.05     5.42
  no sensor, ``option bypass=1``                   7.62     4.73
  ===============================================  =======  ============

  The sensor's 57 MOSFETs therefore set its cost. The merge removed the pnp
  and two thirds of the replica's devices but only 15% of the cost. With
  sense_en low every node of the sensor moves by less than 0.2 nV over that
  transient, so its nodes are already quiet, and holding more of them at a
  rail saves nothing while ngspice bypasses no device. Removing the
  divider's top switch Mdivp, which parks the divider, trip and both gate
  lines at vdd and saves a device, moved the threshold to 7.629 uS/K, so it
  was not kept.

  Device bypass is what turns quiet nodes into saved time. With ``option
  bypass=1`` before rf_noise's transient, ngspice alone took 133 s for the
  whole deck at tt, against about 165 s without it (the 208 s of the
  ``signoff sim`` call less its check of the core), but nf_db moved from
  4.341 to 4.361 dB and the running
  conversion gain from 23.95 to 23.90 dB, because the receiver's own devices
  are bypassed as well. It is a choice for every deck, not for the sensor,
  and was not taken.

CPU time at tt
  User plus system CPU time of ``signoff sim CONFIG BENCH --corner tt``
  from ``/usr/bin/time``, each run beside one to five other simulations on
  the 8-core machine, so the figures scatter by about 10%. Each includes
  about 40 s for the check of the extracted core. main is 8a463e2, run from a
  worktree of its own on the same machine.

  ===========================  ==============  ======  =======  =====
  Run at tt                    main (8a463e2)  sensed  added    ratio
                               s               s       s        less
                                                                check
  ===========================  ==============  ======  =======  =====
  lnta_rx, rx_tran             432             580     +148     1.38
  lnta_rx, rf_noise            161             210     +49      1.40
  lnta_rx, gain_step           502             736     +234     1.51
  lnta_rx_hr, rx_tran, 1.8 us  419             537     +118     1.31
  lnta_rx_hr, rx_tran, 2.0 us                  482
  lnta_rx_hr, rf_noise         275             387     +112     1.48
  ===========================  ==============  ======  =======  =====

  lnta_rx_hr's rx_tran now ends at 2.0 us rather than 1.8 us. The sense
  window moves the outputs of bias_mirror_hr, which feeds the sensor's ib,
  and their tail still stood in a measured window from 0.8 us: HR3 read
  55.4 dB and HR5 54.4 dB at tt, against 61.0 and 62.6 dB on main, with the
  baseband outputs 0.15 mV off main's over 0.8 to 1.0 us and within 0.1 uV
  of them after 1.0 us. With the run at 2.0 us they read 60.9 and 64.0 dB.
  Its 482 s in the table came from a later hour with fewer simulations
  beside it, which shows how far the figures scatter. The estimate below
  takes the run at 1.8 us and scales its transient by 2.0/1.8.

  The starts also put a last breakpoint at 700 ns, a whole number of
  maximum steps from t = 0, after the window's corners and the register's
  events. Each breakpoint restarts the time grid at another phase of the LO,
  and without it the mixer currents of lnta_rx_hr's rx_tran moved by up to
  0.34% against main's. With it they agree within 0.03%, and lnta_rx's
  conversion gain at tt reads 31.075 dB as on main.

  With the ratios above (less the check), the after column of Where the
  CPU goes (section CI time) gives about 53 CPU-minutes more for CI: gain_step
  16, lnta_rx's rx_tran 8.7, rf_noise 3.5, lnta_rx_hr's rx_tran 12.5,
  rf_noise 6.3 and rx_preset (taken at rx_tran's ratio) 2.9, and about 3 for the
  short benches, which were not measured on main. The sensed state may add about 10, so it does not fit CI
  yet. This is an estimate from runs at tt, not a CI run. Fitting it needs a
  sensor of far fewer MOSFETs than this form allows, or device bypass in the
  transients once its effect on the receiver's figures has been checked.

Decisions
  Every receiver bench run at tt printed trim = 0, and so did every one of
  rf_balance's 20 samples on both receivers. The starts' registers agreed
  with their operating points (trim_op = 0, trim = 0), and gain_step's
  co-simulated register read 0. rx_tran of lnta_rx at ss_hot read
  trim_op = 1 and trim = 1.

  The benches run at tt on this branch with ``signoff sim`` were, of
  signoff/rx.toml: rx_tran, gain_step, rf_ac, rf_balance, rf_noise,
  rf_blocker, loops, model, gain_logic, gain_flow, gm_sense, unit, bb_noise,
  power_split, supply_leads, rx_hr_op, hr_loops, hr_noise, mixer_ron,
  lo_oct_edges, hr_commutation, lnta_tones, clocked_blocker, compression and
  clocked_tone. Of signoff/rx_hr.toml: rx_tran, rf_noise, rx_preset, rf_ac,
  rf_balance, rf_blocker, loops, cm_patterns, hr_weights, model and
  power_split. Every row of these runs that main meets was met. The misses
  are main's own: loops' tia_first_stage_cm_margin (35.4 degrees), rx_tran's
  startup_cm_excursion (0.998 us at tt, 1.131 us at ss_hot) and the stretch
  row nf_typical. held_tones, linear_tones, twotone and hr_blocker of
  signoff/rx.toml were stopped after their operating points, where each
  printed trim = 0. hr_blocker and twotone of signoff/rx_hr.toml, both
  clocked_noise_gain records and make trim_map were not run.

The trim map
~~~~~~~~~~~~

``make trim_map`` runs both receivers untrimmed at the 28 points of the map
with the sensor's decision beside each (simulations at 2de57ff, extracted
core, tables in the datasheet, section Trim map). S11, Gm and the nominal
imbalance hold at every point on both receivers, with S11 no worse than
-11.48 dB (ff_cold), Gm no less than 37.2 mS (ss_hot) and the phase no more
than 19.2 degrees (ss_cold), so every miss is the noise row.

lnta_rx misses nf at 16 of the 28 points: all twelve at 55 and 85 C (4.52 to
5.77 dB), tt at 1.8 V and 40 C (4.53 dB), and tt, ss and ff at 1.7 V and
27 C (4.63, 4.97 and 4.64 dB). The sensor reads 6.76 to 9.86 uS/K at these
points and 9.30 to 14.93 uS/K at the twelve that meet, so the two ranges
overlap. It is weak at the five lowest readings (ss_hot, tt and ff at 1.7 V
and 85 C, ss and ff at 1.7 V and 55 C, 6.76 to 7.57 uS/K) and trims no point
that meets, but it leaves eleven misses untrimmed, from tt at 1.7 V and
55 C (7.68 uS/K, 5.04 dB) to tt at 1.9 V and 55 C (9.86 uS/K, 4.52 dB). Two
of them read above tt at 27 C (9.74 uS/K), which must never trim, and
ss_cold (9.84 uS/K) and sf at 1.8 V (9.30 uS/K) meet among them. A threshold
that trimmed every miss of lnta_rx would therefore trim tt, ss_cold and sf
as well. The unit's own gm/T does not separate them either, because ff at
1.9 V and 55 C misses at 10.47 uS/K while ss at 1.9 V and 27 C meets at
9.07 uS/K.

lnta_rx_hr misses nf at four points, all at 1.7 V and 55 C or more: ss at
55 C (4.66 dB), tt and ff at 85 C (4.80 and 4.91 dB) and ss_hot (5.00 dB).
The sensor is weak at all four (6.76 to 7.35 uS/K), so on lnta_rx_hr its
decision does separate the points that miss from those that meet. It would
also trim one point that meets, ff at 1.7 V and 55 C (7.57 uS/K), where
4.47 dB leaves 0.03 dB to the row. The next point up, tt at 1.7 V and 55 C,
meets at 4.42 dB and is not trimmed, but it reads only 0.5% above the
threshold, well inside the sensor's 4.2% of mismatch at 3 sigma. At that
point weak also settles 415 ns after sense_en, past the 300 ns of the row
gm_sense_settle (judged at the locked corners only) and the 385 ns that the
window gives the synchroniser, so the register's decision there can fall
either way. Each point that misses a row is listed in signoff/pending under
a trim-map key of its own.

Supply form, drawn
~~~~~~~~~~~~~~~~~~

This subsection describes branch integrate, not main's tree.

The resistor-fed supply of the subsection above is drawn on this branch.
Every bank unit (lnta_unit_sw) is an inverter of twice lnta_unit's widths in
the same four fingers (nfet_01v8_lvt 10/0.15 um, pfet_01v8_lvt 20/0.35 um),
with its header at 600/0.15 um and its footer at 240/0.15 um. The segments
switch as before. lnta_core has a new port vcore, last in its port list,
which carries the headers' sources, the gm row's n-well and the upper
switches of the shunt loads. Am, Rf, the enable inverters and the footer
gates of segment 0 stay on vdd. The shunt loads stand for the doubled units,
so the gmn pairs are on 5.73 um poly at the old lengths and the gmp pairs on
1.41 um poly at 10.86 and 10.19 um, each about half the old resistance, with
switches of twice the width. C_lag holds 1.35 pF in three units, two of
17.3 um and one of 8.5 um (see Margin at ss_hot below).

A new leaf cell, core_feed, feeds vcore from vdd. It is not drawn.

===========  ==========================================================
Port         Use
===========  ==========================================================
trim         high to bypass the resistor (the trim register's output)
vdd          receiver supply
vcore        the banks' supply, to lnta_core's vcore
vss          ground
===========  ==========================================================

=============  ===========================================  =======================================
Device         Size                                         Figure (ngspice op or ac, device alone)
=============  ===========================================  =======================================
Rfeed          res_high_po, five strips of 5.73 by 3.12 um  51.1 ohm at ss and 85 C,
                                                            48.9 ohm at ff and -40 C
Mbypass        pfet_01v8 4800/0.15 um, 96 fingers           drops 10 mV at ss_hot (in the receiver)
Minv_p/_n      pfet_01v8 4/0.15, nfet_01v8 2/0.15 um        drives Mbypass's gate from trim
Mdecap         640 nfet_01v8 gates of 10/2 um               100.8 pF at ss, 85 C and 1.45 V
=============  ===========================================  =======================================

The resistor is sized for 13 mA at ff_cold, which is 0.45 mA/um of width on
the 0.5 mA/um that the project takes for the kit's poly. The decoupling is
MOS, not MIM, because a thin-oxide gate holds about 7.9 fF/um2 against the
MIM's 2 fF/um2 (12,800 um2 of gate against 50,000 um2), and vcore always
sits far above the threshold. Mdecap is one instance with nf 16 and mult 40,
so it simulates as one device.

Layout
^^^^^^

The gm row keeps its 4.2 um pitch, interdigitation, centroids and dummies.
Its units, their dummies, the footers (-71.6 to -11.6 um) and the headers
(16.2 to 166.2 um) are twice as tall. The script draws both unit heights
from one set of offsets (``use_geometry`` in ``layout/lnta_core.tcl``), so
every rail, strap and bus keeps its distance from the finger ends. The Am
row keeps its own units and now sits at 176.1 um, 78.1 um higher. The core's
bounding box is 204.8 by 287.0 um, or 58,782 um2 (196 by 178 um and
34,908 um2 on main).

The inner spines are split. Their lower part carries vcore from the gm
row's dummies to the top of the header strap, with a vcore pin on each side
between the dummies' stacks and the headers. Their upper part carries vdd
over the Am row, with the vdd pins there. The vcore pins were first placed
halfway up the headers, where the spine lies on the metal5 sheet over the
header strap, and Magic's extresist then kept only one of the two vcore
labels as a node, so the ir_drop testbench refused the extraction. vdd for
the enable inverters and for segment 0's footer line comes down from the
Am row's vdd strap on a metal3 drop left of the inverters. Segment 0's line
is now the lowest of the footer lines, so that the drop crosses no other
enable line. The load columns are 10 um apart (7 on main) and taller, and
the third C_lag unit sits 3.2 um above the column, with a metal4 strip to
the column's top plates and a metal3 bridge of its own to the vss spine.

The supply paths were sized for the doubled units at ff_cold with vcore at
the full supply (the bypassed state, about 1 mA a unit), against the kit's
limits in section Supply current and electromigration:

========================================  ===========  ==========  =========
Element                                   Size         Current     Limit
========================================  ===========  ==========  =========
unit nfet middle source stripe, via1      3 cuts       0.49 mA     0.87 mA
unit nfet rail to its source line, via2   5 cuts       0.98 mA     2.40 mA
unit pfet rail to its source line, via2   6 cuts       0.98 mA     2.88 mA
gmn load switch straps, via1              14 cuts      2.4 mA      4.06 mA
gmn load switch stacks, via2              6 cuts       2.4 mA      2.88 mA
gmn load drain lines, metal2              1.2 um       2.4 mA      3.36 mA
========================================  ===========  ==========  =========

The via2 columns replace one via2 cut at each rail of a unit on main, which
carried the whole unit's 0.49 mA against 0.48 mA. A gmn pair is on only in
the reduced gain modes, and its current is twice main's 1.19 mA at ff_cold.
The counts are the fewest of each kind, read from the GDS.

``signoff run signoff/lnta_core.toml`` passes DRC, LVS and its layout fault
on this layout. Its core_ac and ir_drop testbenches drive vcore from an
ideal source at the supply. The core is judged alone there, core_feed
belongs to the receiver, and the bypassed state draws the most current, so
it is the worst case for the drop rows. The ir_drop testbench reads the
drop on vcore with vdd and vss:

=====================================  =======  =======  =======  =======
Figure (signoff run, vcore ideal)      tt       ss_cold  ss_hot   ff_cold
=====================================  =======  =======  =======  =======
core_gm, mS (core_ac, C only)          96.06    74.53    68.81    123.53
rc_gm, mS (ir_drop, R and C)           81.29    60.70    56.50    108.46
ir_drop, mV (worst supply, vss)        5.35     2.74     4.37     5.88
vcore drop, mV                         0.51     0.29     0.46     0.62
vdd drop, mV                           0.51     0.30     0.47     0.50
core current, mA (R and C)             20.71    8.14     12.90    33.19
of it from vcore, mA                   16.33    6.43     10.20    26.15
=====================================  =======  =======  =======  =======

The vss drop is now the worst, because the footers' strap carries the
doubled banks' current. ``make ir_drop CORNER=ss_hot`` at 8a463e2 (main)
reads 1.55 mV of drop, 16.1% of Gm lost to resistance and 3.02 and
18.6 ohm to the gmn and gmp nfet gates, against 4.37 mV, 17.9%, 4.23 and
25.9 ohm here. The gate figures are before the correction of section Gate
resistance of the metal2 tracks. The taller fingers raise them by about 40%,
and no simulation holds that noise.

The extracted wiring capacitance of the shared nets (``make wiring``, the
same tool on main's extraction):

=========  ===========  ==============
Net        main, fF     drawn form, fF
=========  ===========  ==============
am_out     106.4        106.4
out_n      256.9        356.5
out_p      91.1         120.1
gate_n     225.6        261.6
gate_p     64.9         70.6
=========  ===========  ==============

out_n gains the most, because its bus also reaches the taller load columns
and the third C_lag unit.

What-ifs in the receiver
^^^^^^^^^^^^^^^^^^^^^^^^

No receiver wires vcore yet, so the receiver figures are what-ifs. They ran
on copies of the run folders of ``signoff sim signoff/rx.toml BENCH
--corner C`` for rf_noise, rf_ac and rf_balance at 8a463e2 (main), with the
merged extraction of this branch's core in cells.spice in place of main's,
core_feed added as xfeed in lnta_rx with trim tied high at ss_hot and low
elsewhere, ``ngspice -b run.sp`` with the run's own start-up file, and the
bench's post script of this branch. In the noise groups, core_feed counts
as bias. vcore and the vdd current come from an operating point of the
rf_noise deck. The TIAs' trim stays low.

=========  ======  =======  =======  ======  ========  ===============  ==========  ========
Corner     trim    vcore    nf_db    Gm, mS  S11, dB   phase, deg       gain, dB    vdd, mA
(what-if)          V                                   (sample 9,       (worst of   (op)
                                                       worst of 20)     20)
=========  ======  =======  =======  ======  ========  ===============  ==========  ========
tt         low     1.455    4.177    66.5    -12.28    18.61, 18.92     0.351       16.7
ss_cold    low     1.526    3.697    50.2    -13.73    21.19, 21.77     0.416       10.0
ss_hot     high    1.690    4.433    68.7    -11.24    22.57, 23.07     0.229       19.4
ff_cold    low     1.490    3.240    88.7    -10.79    16.56, 16.73     0.585       22.2
=========  ======  =======  =======  ======  ========  ===============  ==========  ========

The same runs on main read nf 4.341, 4.002, 5.774 and 3.310 dB, S11
-14.06, -16.24, -14.54 and -11.49 dB and a worst phase of 15.91, 19.69,
18.54 and 13.38 degrees at tt, ss_cold, ss_hot and ff_cold. So the drawn
form meets the nf row at every corner, with 0.067 dB to spare at ss_hot, and
keeps at least 1.9 degrees to the phase row and 0.79 dB to the S11 row
(ff_cold, untrimmed, where main keeps 1.49 dB).

Margin at ss_hot
^^^^^^^^^^^^^^^^

An earlier drawing of this form held C_lag at 1.5 pF (a third unit of
12.3 um) with a 2400 um bypass, and read 4.493 dB at ss_hot, 0.007 dB
inside the row. The levers are C_lag, whose charge the running mixer
switches into the TIA inputs, and the bypass, which dropped 19 mV. C_lag
trades noise against phase at ss_hot at about 0.3 dB and 6 degrees a
picofarad, so we took the smallest third unit that keeps about 2 degrees
to the phase row. These what-ifs ran at ss_hot with trim high, as above.
The first two rows ran on this branch's extraction before the third unit
was drawn, and the last one on the final extraction with the 8.5 um unit's
line changed to 12.3 um:

================================================  =======  =======  ================
Core at ss_hot, trim high (what-if)               vcore V  nf_db    phase, deg
                                                                    (worst of 20)
================================================  =======  =======  ================
C_lag 1.2 pF (two units drawn), bypass 2400 um    1.681    4.403    23.95
the same, bypass 4800 um                          1.690    4.386
C_lag 1.35 pF (8.5 um unit in cells.spice alone)  1.690    4.430    23.03
C_lag 1.35 pF, third unit drawn (chosen)          1.690    4.433    23.07
C_lag 1.5 pF (12.3 um unit in place of 8.5 um)    1.690    4.481    22.13
================================================  =======  =======  ================

The doubled bypass gives 0.018 dB. A part of C_lag that switches off with
trim would not help, because ss_hot, the only corner that trims, is also
where the phase row is closest, and the untrimmed corners keep their margins
at 1.35 pF. The drawn third unit
adds its own wiring on out_n and moves nf by 0.003 dB over the capacitor
alone.

In the receivers
^^^^^^^^^^^^^^^^

Both receivers now place core_feed as xfeed between vdd and the core's
vcore, with its trim on the receiver's trim pin, so the trim register
bypasses the feed resistor. Every deck that builds the receiver from its
blocks places core_feed the same way and drives its trim from the decision
of its own operating point, and the model bench takes the decision from an
operating point of the held-on receiver (benches/model/sense_op.sp and
hr_sense_op.sp) before it runs its block decks, so its blocks are fitted in
the sensed state. core_ac and ir_drop keep vcore on an ideal source at the
supply, as above.

The first run of the model bench at ss_hot showed that the trimmed core
alone overdrives lnta_rx's TIAs. With the TIAs' trim held low, the model's
IIP3 read -11.47 dBm, under the specification's -10 dBm, where the other
corners read -7.44 dBm (tt) and -6.31 dBm (ff_cold). The TIAs' trim therefore
follows the same pin. Its first form, R_F's strip together with tia_ota's
own trimmed state (doubled output stage and its compensation branch), cost
noise and gave little linearity, while the strip alone cost nothing. These
ran with ``signoff sim signoff/rx.toml BENCH --corner ss_hot`` (rf_noise and
model) on branch integrate, the first line at 20580c1, the last at 4e9a390
and the others on the tree between them with spice/tia.spice as the line
gives, with trim = 1 from the sensor in every run:

=============================================  =======  ==============  ============
lnta_rx at ss_hot, TIAs' trimmed state         nf_db    model IIP3,     running
                                                        dBm             gain, dB
=============================================  =======  ==============  ============
TIAs' trim low                                 4.433    -11.47          26.74
R_F / 1.3 with tia_ota's trimmed state         4.618    -10.14          23.65
R_F / 1.02 with tia_ota's trimmed state        4.669    -12.80          24.90
R_F / 1.3, strip alone                         4.416    -9.04           24.94
R_F / 1.45, strip alone (kept)                 4.425    -8.31           24.19
=============================================  =======  ==============  ============

tia_ota's trimmed state read worse than the untrimmed OTA even with R_F
nearly unchanged, so its output stage copies and compensation branch are
left out of the trim, and its trim pin is held low inside tia. The strip
alone trades noise for linearity only weakly, because R_F's own noise is a
small part of F_bb. lnta_rx_hr has the same form with tia_hr's ratio of 1.8,
where its rf_noise at ss_hot (the same states) read 3.800 dB with the TIAs'
trim low, 3.901 dB
with tia_ota_hr's trimmed state and 3.985 dB with the strip alone (kept), and
the model's IIP3 -9.33 and -9.41 dBm with the last two. The loops bench at
ss_hot then read the TIA loop's margin at 60.4 degrees on lnta_rx (65.3 on
main), the blocker row 0.42 dB.

The conversion gain at ss_hot trimmed (24.19 dB) was not compared with the
untrimmed gain of the same point, which no bench runs, since each bench
takes the sensor's decision. The trim's 0.5 dB aim against that point is
therefore not shown.

The enable inverters keep their 24/12 um. Into the doubled headers and the
load switches their edges grow from 1.3 ns or less to 1.4 to 2.3 ns (10 to
90% at tt, ss_cold and ss_hot, a hand-run deck of one inverter and its gate
load).

Why the form is not landed
^^^^^^^^^^^^^^^^^^^^^^^^^^

A clean clone of branch integrate at 93906e1 (``.ci/run``, TIAs at an
earlier trimmed state that the table above replaced) passed
signoff/lnta_core.toml, but lnta_rx_hr's starts failed at ss_hot, the one
corner that trims. The trim register takes weak at the window's last edge,
about 0.65 us into rx_tran, and core_feed's bypass then steps vcore from
about 1.44 V to 1.69 V. The banks' outputs jump by about 0.5 V and settle
back with a time constant near 0.1 us through their self-bias (out_n 1.26 V
at 0.7 us, 0.90 V at 0.9 us, 0.830 V at 1.3 us and 0.829 V from 1.4 us, each
a 200-point mean of rx_tran's record at ss_hot). The start still settles
well inside the row's 2 us, but the deck's measurement window opens at
0.8 us, where out_n still moved by 14.3 mV, and rx_preset's last 200 ns moved
by 184 mV, so the posts refused both runs and every row that reads them
(startup, conversion_gain, hr3, hr5 and the common-mode rows) had no value.
The starts need their windows after the trim edge's settling, that is later
windows and longer runs at every corner, since the decks do not know which
corner trims, or a trim edge that the banks follow faster.

The same run failed elsewhere too. lnta_rx's rx_tran at ss_hot failed in
the same way (the preset start's common modes still moved by 16 mV in its
window), gain_step's post refused two of its four runs (at ss_cold the mode
from 1.29 to 2.60 us still settled 1.08 us after its start, within one
window of its end), and the iip3 row missed at ss_hot with that run's TIAs,
which also left the fault tia_feedback_width nothing to catch. Its CI took
283.3 CPU-minutes and 3229 s, against 167.9 CPU-minutes and 1612 s for
main's clean clone of 8a463e2. Other simulations of ours shared the machine
for most of that run, which inflates its CPU time, so the run does not
measure the branch's cost exactly, but the gap is twice the estimate of 53
CPU-minutes above and far over the budget of 200. The next step is a
sensor of far fewer MOSFETs or decks that take the sensor's decision
without carrying its devices through the analysis, the starts' windows moved
past the trim edge, and gain_step's settling on the doubled banks.

Branch supply: the sensed state within the budget
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

This subsection describes branch supply, which takes branch integrate
further. main keeps it in its history only, for the two misses at the end.
Its runs are ``signoff sim`` calls of single benches at single corners on
that branch (merged extracted core, the other blocks as schematics), and
what-ifs on copies of their run folders where named.

The sensor's decision from a second circuit
  Both receivers have a copy without the sensor (lnta_rx_path and
  lnta_rx_hr_path, with the bias mirror's ib_s as a pin). Every deck that
  runs a transient builds its circuit on that copy, and its control block
  first loads a second circuit, the whole receiver held on with sense_en
  high under the run's own corner header, takes the decision at its
  operating point and returns to its own circuit with the decision on trim
  (benches/common/sense_decision.spice). The decks that run only op, ac and
  noise keep the sensor in their one circuit. Every converted deck read the
  same decision and figures at tt as the sensor in the circuit, within 5e-5
  of a waveform, and trim = 1 at ss_hot. ngspice alone took 70.7 s for
  lnta_rx's rf_noise at tt against 102.0 s with the sensor in the circuit,
  and 139.6 against 175.1 s on lnta_rx_hr. The non-start decks of CI save
  only about 5 CPU-minutes this way, because the rest of the sensor's cost
  was in the starts and gain_step.

The starts on the sensor's port behaviour
  The starts and gain_step run the receiver without the sensor beside a
  subcircuit that, while sense_en is high, draws what the real sensor draws
  from vdd and from ib_s and drives weak with the real sensor's decision,
  all taken from operating points of the second circuit, and draws nothing
  with sense_en low. The window and the trim edge follow gain_control's
  cycles (reset synchroniser, 12 cycles of sense_en, two synchroniser flops
  on weak): sense_en rises at 0.246 us and the trim edge falls at 0.708 us in
  the ramp start, 0.146 and 0.608 us in the preset start, where integrate's
  decks had them 2.5 cycles early. The posts refuse a window that opens
  before the levels settle within 10 mV. lnta_rx_hr's rx_tran ends at 2.4 us,
  rx_preset at 1.4 us and gain_step at 7.4 us. A record with the real sensor
  in the circuit (``make start_records`` on that branch) read the same
  decisions, conversion gains and window levels at tt and ss_hot on both
  receivers, within 0.0001 dB and 0.1 uV. The sixteen start and gain_step
  runs of CI took about 67 CPU-minutes less signoff's check of the core,
  against 91 in main's table of Where the CPU goes.

Threshold and feed resistor
  The threshold moved to 9.06 uS/K (Rp 8/35.2 um) and Rfeed to 29.5 ohm
  (eight strips of 5.73 by 2.88 um), chosen together with a band of 6.2% of
  the reading (5.5% of mismatch over 100 samples, the comparator's offset
  again and 0.1% for ib at +-10%). tt at 27 C reads 9.75 uS/K and never
  trims. The six points of the band meet the nf row in both states, ss at
  1.9 V and 85 C by 0.004 dB untrimmed, and rx_tran at tt reads 33.87 mW,
  0.13 mW under the power row, so Rfeed has no room either way. At the
  locked corners lnta_rx reads nf 3.889, 3.423, 4.425 and 3.029 dB at tt,
  ss_cold, ss_hot (trimmed) and ff_cold, S11 at worst -10.74 dB (ff_cold),
  the phase at worst 23.07 degrees over 20 samples (ss_hot), and the model's
  IIP3 -8.13 dBm at tt. ff at 1.7 V and 85 C misses the nf row in both
  states (4.568 dB trimmed, 5.111 dB untrimmed) through its baseband (F_bb
  0.602 against 0.458 at ss_hot), which the TIAs must take up. A tt die with
  low poly always trims and then draws 49.5 mW.

Why the form is still not landed
  Two rows that main meets miss on the branch.

  lnta_rx_hr's startup_cm_excursion and startup_preset_cm_excursion read
  0.873 and 0.876 us at ss_hot at 51 ohm, and the ramp start 0.708 us at
  29.5 ohm (at most 0.5 us). The trim edge comes 0.61 us after the ramp's
  end, after the rows' 0.5 us, and core_feed's bypass steps vcore within
  tens of nanoseconds. out_n jumps from 0.763 to 1.292 V and settles back
  with a time constant near 0.12 us through its self-bias, and the output
  couplers carry that slope into the TIAs as common mode: 60 mV for about
  20 ns, then -5.6 mV for 0.2 us (averages over 20 LO periods). A slewed
  bypass, a 20 pF MIM from the bypass gate to vcore with a 25 to 51 kohm
  res_high_po in series with the gate's pull-down (what-ifs on a copy of
  the ss_hot run folder), keeps both common modes within 3.2 mV after the
  edge, but vcore then starts 0.3 to 0.5 us after the edge and the levels
  settle by about 1.75 us (25 kohm) or past 1.9 us (51 kohm). So every start
  needs its windows about 0.4 us later, about a sixth more CPU time for the
  starts, or a short settle pulse across Rbn and Rbp must shorten the banks'
  recovery as well. An ideal 50 ns short across Rbn and Rbp alone settled
  the start by 0.73 us but still let the edge kick the common modes by
  20 mV. The slewed bypass is on the branch (Rslew 0.35/27.5 um, Cslew 11
  MIM units), with the ramp starts run to 2.8 and 2.7 us and gain_step's
  first mode to 2.4 us, and at ss_hot the common modes stay within 3.2 mV,
  but the gate's own tail (about 25 kohm into 26 pF) still raises vcore
  slowly, so out_n moves by 11.4 mV in rx_tran's window from 1.8 us on both
  receivers and gain_step's first mode is still settling 2.07 us after its
  start. lnta_rx_hr's rx_preset, run to 2.3 us, reads startup_preset
  1.753 us (met) and startup_preset_cm_excursion 0.614 us (missed), because
  the trim edge itself still kicks the common modes by up to 5.4 mV within
  ten LO periods, through the gates of the TIAs' R_F strip switches and of
  the bypass driver. With the strip switches' gates of tia_hr fed through
  a res_high_po strip of 0.35 by 110 um and a 200 um2 MOS gate (a what-if
  on a copy of that run folder, about 0.17 us), the same start reads
  startup_preset_cm_excursion 0.372 us and startup_preset 1.753 us, both
  met. So the trim needs that slewed edge at the TIAs' strips as well, and
  the bypass a definite end to its slew, for instance a strong pull-down
  that a delayed trim turns on once vcore is up, or the settle pulse, so
  that the windows need not move later than the ramp starts' 1.8 us. A
  first such pull-down (nfet 2/0.15 um behind two inverters on trim through
  about 100 kohm into a 1200 um2 MOS gate, with the strips slewed as above,
  a what-if on a copy of lnta_rx_hr's rx_tran run folder at ss_hot) settled
  the ramp start by 1.66 us, so the post took its window from 1.8 us, but it
  fired about 0.55 us after the trim edge, while vcore was still rising, and
  its own step kicked the common modes by 14.8 mV (cm_excursion_us 1.351).
  Fired later and softer (Mfinish 0.7/0.5 um, the delay's MOS gate
  1400 um2), it leaves the ramp start of lnta_rx_hr at ss_hot with
  cm_excursion_us 0.332, settle_us 1.664 and every level settled at
  1.764 us, before the window from 1.8 us, with a conversion gain of
  28.50 dB and hr3 and hr5 at 57.9 and 53.3 dB (rows at least 40 dB). These
  three pieces (the slewed bypass, its delayed end and the slewed strip
  gates) are in core_feed and tia on the branch, where ``signoff sim`` at
  ss_hot then read:

  ==========================  ===================================================
  Run at ss_hot               Figures
  ==========================  ===================================================
  lnta_rx_hr, rx_tran         every row met: cm excursion 0.332 us, startup
                              1.664 us, hr3 57.9 dB, hr5 53.3 dB, 28.50 dB
  lnta_rx_hr, rx_preset       startup_preset 1.671 us, cm excursion 0.371 us, met
  lnta_rx, rx_tran            startup 1.663 us and 31.12 dB met; cm excursion
                              1.180 us, open as on main (tia_ota's own loop)
  lnta_rx, gain_step          refused: the first mode (2.4 us) still settles
                              2.03 us after its start, within a window of its end
  ==========================  ===================================================

  So gain_step's first mode needs about 0.3 us more. lnta_rx_hr's rx_tran
  at tt on the same branch draws 34.30 mW, over the power row's 34 mW,
  because Rfeed at 29.5 ohm was chosen on lnta_rx's 33.87 mW, and lnta_rx_hr
  draws about 0.4 mW more there. ss at 1.9 V and 85 C needs Rfeed under
  about 29.6 ohm on lnta_rx, and lnta_rx_hr's power needs it above about
  31 ohm (estimate from lnta_rx's slope of the table above), so one feed
  can't serve both receivers as they stand: lnta_rx_hr's TIAs or the
  untrimmed noise at ss and 85 C have to give.

  gain_step_size misses at ss_cold (3.33 dB at 51 ohm, at most 0.5 dB).
  Behind Rfeed vcore moves with the gain mode, because the shunt loads that
  stand in for the off units draw a current that does not follow the units'
  own. At 29.5 ohm and ss_cold vcore reads 1.569, 1.554 and 1.536 V in the
  three modes, and at ss_cold the units' gm is steep in vcore, since
  Vtn + |Vtp| of the lvt devices comes near it. Scaling every load strip's
  length moves all corners together (held-on rf_ac at gain codes 0, 1 and 2,
  copies of the run folders):

  ==============  ==============  ==============  ==============
  Load length     ss_cold, dB     tt, dB          ff_cold, dB
  ==============  ==============  ==============  ==============
  as drawn        -3.00, -7.34    -2.35, -5.71    -2.22, -5.42
  1.3 times       -2.73, -6.65    -2.22, -5.43    -2.12, -5.21
  1.6 times       -2.55, -6.21    -2.13, -5.24    -2.05, -5.07
  ==============  ==============  ==============  ==============

  The -6 dB step spreads by about 1.1 to 1.9 dB over the corners whatever
  the length (nominal -2.50 and -6.02 dB), so resistor loads can't hold the
  row behind a resistor feed. The loads need a current that follows the
  units. Trimmed, with vcore at the supply, the steps read within 0.03 dB.

  Forms that keep vcore the same in every mode were tried as what-ifs on
  the schematic core, held on, in copies of rf_ac's run folders at gain
  codes 0, 1 and 2 (steps in dB, nominal -2.50 and -6.02):

  ==========================================  =============  =============  =============  =============
  Form                                        ss_cold        ss_hot         tt             ff_cold
  ==========================================  =============  =============  =============  =============
  schematic core as drawn                     -3.03, -7.39   -2.45, -5.92   -2.39, -5.79   -2.25, -5.50
  outputs steered to a dump node              -2.38, -5.73   -2.24, -5.37   -2.34, -5.66   -2.31, -5.59
  loads hung from vdd                         -2.22, -5.47                  -2.00, -4.98   -1.96, -4.90
  Rfeed strips switched with the segments     -2.72, -6.62   -2.47, -6.00   -2.43, -5.86   -2.32, -5.64
  replica units as loads                      -2.41, -5.84   -2.31, -5.65   -2.34, -5.69   -2.28, -5.58
  gates parked, dummy gate load at 0.8        -2.53, -6.05   -2.51, -5.94   -2.52, -6.06   -2.51, -6.06
  ==========================================  =============  =============  =============  =============

  Steering needs mid-rail switches in the signal path, whose junctions and
  on-resistance take current from the segments, and it misses at ss_hot.
  The last form keeps every unit running with its output on out_n, so
  neither vcore's current nor out_n's conductance moves with the mode, and
  no shunt loads are needed. An off segment's gates are switched from
  gate_n to a park node held at out_n's DC level, and a dummy gate load of
  0.8 of the segment's gate area is switched onto gate_n in its place, so
  the gate coupler's division does not move either. At full gain it costs
  0.22 to 0.57 dB of Gm, 0.4 to 1.2 dB of S11 (about -10.35 dB expected at
  ff_cold once extracted) and 0.27 dB of nf at tt (3.778 against 4.046 dB on
  the schematic core, mostly the gate switches' channel noise), and the low
  modes no longer save current. It has not been drawn, and gain_step, the
  mismatch samples and lnta_rx_hr have not been run on it.

CI time
-------

CI (.ci/run) runs ``make deps check`` on 8 cores. It builds the netlists, the
layout, the merged extracted core and the model, then runs ``signoff run`` on
signoff/lnta_core.toml, signoff/rx.toml and signoff/rx_hr.toml side by side
beside ``make test``, and then the two model checks. The whole run must
finish within 30 minutes of wall time and 200 CPU-minutes of user and system
time, so that a 2-core machine finishes within 120 minutes. The clean-clone
run of 56e2a20 took 3318 s and 363 CPU-minutes. Because every run shares the
cores, the sign-off takes about its CPU time over the cores, and the CPU time
sets the wall time as well. The clean-clone run of 9f71f0a, with the gm/T
sensor's own bench and the trim logic, took 1462 s and 145.0 CPU-minutes. The
run of b5c3a59 before it, with the sensor in both receivers and two other
simulations sharing the machine, took 2540 s and 205.0 CPU-minutes (section
PVT trim). The clean-clone run of 93e6680, with the inner loops' guards and
the im3_split and trim_map records (which CI does not run), took 1611 s and
160.3 CPU-minutes, with two hand runs of unit_table and power_split beside
it for part of the time. The clean-clone run of 7af4fff, whose circuits are
93e6680's with gain_control's single trim output, took 1795 s and 179.7
CPU-minutes with nothing else of ours running. The 12% over 93e6680 was not
traced to a bench.

The CPU times below are user plus system time from ``/usr/bin/time -f '%U
%S %e'`` at tt on the extracted core. They were measured on the shared
8-core machine at a load average of 6 to 12 from other work, so they
scatter by about 10%. Most are hand runs of copies of the run folders of
the clean-clone run of 56e2a20 (ngspice and the post alone). A ``signoff
sim`` call adds about 40 s for its check of the extracted core against its
schematic, which ``signoff run`` does once for a configuration. The slow
corners take up to 20% longer than tt (gain_step at ss_cold), which the
totals leave out.

Where the CPU goes
~~~~~~~~~~~~~~~~~~

The table gives each run's CPU time at tt before and after the cuts below,
and the total over its runs in CI. The before columns are the decks of
56e2a20 and the after columns those of this section's last cut. The last
column is the wall time of those runs summed, in the clean-clone run of
56e2a20, where about 4 wall-minutes passed for each CPU-minute of a long
run.

============================  ====  ============  ============  ========  ========  ========
Configuration, bench          Runs  CPU s a run,  CPU s a run,  CPU-min,  CPU-min,  CI wall-
                                    before        after         before    after     minutes
============================  ====  ============  ============  ========  ========  ========
rx, gain_step                 4     674           466           44.9      31.1      204.4
rx, rx_tran                   4     681           344           45.4      22.9      178.7
rx, rf_noise                  4     165           130           11.0      8.7       72.1
rx, model                     4     83            47            5.5       3.1       32.7
rx, rf_balance                80    1.9           1.9           2.5       2.5       15.1
rx, rf_blocker                4     24.6          14.7          1.6       1.0       13.5
rx, gain_flow                 1     97            97            1.6       1.6       11.3
rx, loops                     4     4.7           4.7           0.3       0.3       4.1
rx, rf_ac                     4     0.8           0.8           0.1       0.1       0.3
rx, gain_logic                1     2             2             0.0       0.0       0.1
rx, check of the core         1     40            40            0.7       0.7
rx, fault tia_feedback_width  4     83            47            5.5       3.1       2.7
rx, the other two faults      5     1             1             0.1       0.1       1.2
lnta_core, ir_drop            4     411           168           27.4      11.2      145.3
make rc_extract               3                   177                     8.8
lnta_core, core_ac            4     5.5           5.5           0.4       0.4       2.3
lnta_core, pex, lvs, drc      1     about 180     about 180     3.0       3.0       3.0
lnta_core, its fault          1     about 200     about 200     3.3       3.3       3.3
make test                     1     220           153           3.7       2.6       16.3
build, netlists to model      1     71            71            1.2       1.2       1.2
rx and lnta_core, total                                         158.3     105.7
rx_hr, rx_tran                4     818           412           54.5      27.5      195.8
rx_hr, rf_noise               4     600           197           40.0      13.1      179.7
rx_hr, rx_preset              4     354           143           23.6      9.5       123.4
rx_hr, model                  4     107.5         68.1          7.2       4.5       36.0
rx_hr, rf_blocker             4     32.5          21.6          2.2       1.4       23.4
rx_hr, rf_balance             80    2             2             2.7       2.7       21.7
rx_hr, loops                  4     13            13            0.9       0.9       10.6
rx_hr, hr_weights             84    2             2             2.8       2.8       8.9
rx_hr, rf_ac and its fault    5     2             2             0.2       0.2       1.1
rx_hr, check of the core      1     52            52            0.9       0.9
rx_hr, total                                                    135.0     63.5
============================  ====  ============  ============  ========  ========  ========

rx_tran's two runs at tt were hand runs side by side. gain_step's and
ir_drop's are ``signoff sim`` calls less the 40 s check. The after column of
gain_step and rx_tran is from the hand runs of the uniform steps below.
lnta_core's layout checks and its fault were not measured, and their CPU
time is taken as their wall time in CI, where they ran first. The build was timed on a copy
of the committed tree, one target after another. lnta_rx_hr's rows come
from section lnta_rx_hr's transients and the cuts below, at tt (rx_tran
and rx_preset after are their hand runs on the 64th and the 48th, and loops, rf_balance, hr_weights and rf_ac
are the hand runs there, under 2 s a run taken as 2 s). make test after is
one run of its command beside two of our simulations (583 tests).

Summed, the table gives about 169 CPU-minutes for CI after the cuts,
against 205 for the decks of 80f119c (the same table with the earlier
rf_noise decks). The clean-clone run of
80f119c used 260.1 CPU-minutes, 1.27 times the table's figure for it,
because the slow corners run longer, ff_cold's ir_drop falls back to gmin
stepping, and every run is slower beside some forty others. With the same factor we estimate CI after these
cuts at about 215 CPU-minutes, and at about its CPU time over the 8 cores
plus the build, at about 28 minutes of wall time. That is still over the
aim for CPU time and close to the one for wall time. These are estimates from hand runs, not a CI run.
The clean-clone run of e2d6114 then took 153.0 CPU-minutes and 1567 s with
fewer runs at once (Schedule below), where the starts of lnta_rx_hr were
also shorter than in the table.

Cuts
~~~~

Every row, corner, sample and fault stays, and so does every window and
settling check that a figure is defined by. CPU times are in seconds at
the corner named, and a figure is given as before / after.

======================  ======  ======  =====================================  ====================================
Bench, corner           CPU s,  CPU s,  What was changed                       Figures, before / after
                        before  after
======================  ======  ======  =====================================  ====================================
rx_tran, tt             681     590     ramp start 2.4 us rather than 3.2 us,  settle_us 0.9635 / 0.9635
                                        and a start whose 100 ns means move    conversion_gain_db 31.0917 / 31.0915
                                        by more than 10 mV in its window is    power_mw 32.9864 / 32.9863
                                        refused (hand runs side by side,       image_rejection_db 83.49 / 82.64
                                        359127 and 306903 time points, 664
                                        and 617 s by signoff sim)
rx_tran, ss_cold                544     the same                               settle_us 1.0437 / 1.0437
                                                                               conversion_gain_db 29.5506 / 29.5509
                                                                               power_mw 17.722 / 17.724
rx_tran, ss_hot                         the same, read on the record of        settle_us 0.9500 / 0.9500
                                        56e2a20 cut at 2.4 us                  conversion_gain_db 29.4846 / 29.4878
rx_tran, ff_cold                        the same, read on the record of        settle_us 0.8406 / 0.8406
                                        56e2a20 cut at 2.4 us                  conversion_gain_db 31.7495 / 31.7475
gain_step, tt           766     466     xtrtol 100 rather than 7, so that      step_error_db 0.04741 / 0.04725
                                        the truncation error cuts no step      settle_us 0.6237 / 0.6235
                                        (hand runs, 334975 time points and     conversion_gain_full_db 31.0349 / 31.0398
                                        59920 rejected, against 222093 and     step_1_db -5.9732 / -5.9734
                                        none, and 523 s by signoff sim)        step_2_db 3.5076 / 3.5095
                                                                               step_3_db 2.4671 / 2.4646
gain_step, ss_hot       769     477     the same (after: signoff sim, its      step_error_db 0.1398 / 0.1302
                                        check included)                        settle_us 0.7523 / 0.7585
                                                                               conversion_gain_full_db 29.4517 / 29.4560
rx_tran, tt             614     344     a 48th of the LO period rather than    settle_us 0.9635 / 0.9635
                                        a 64th, and trtol 100, so that the     conversion_gain_db 31.0915 / 31.0758
                                        truncation error cuts no step (hand    power_mw 32.9863 / 32.9863
                                        runs, 150030 time points and 23683     image_rejection_db 82.64 / 82.59
                                        rejected in the preset start,          settle_preset_us 0.9375 / 0.9375
                                        against 105995 and none, and 443 s
                                        by signoff sim)
rx_tran, ss_hot                 437     the same (signoff sim, its check       settle_us 0.9500 / 0.9500
                                        included), read against the record     conversion_gain_db 29.4878 / 29.4947
                                        of 56e2a20 cut at 2.4 us               power_mw 22.9902 / 22.9902
                                                                               image_rejection_db 54.20 / 75.21
model, tt               83.2    46.5    lnta_tran and mixer_tran step at       iip3_dbm 2.1776 / 2.1781
                                        10 ps rather than 5 ps                 gm_error_db 0.01938 / 0.01938
                                                                               LNTA cubic -22.5769 / -22.5738 1/V^2
model, ss_hot                   50.2    the same                               iip3_dbm -0.0216 / -0.0222
model, tt, fault                50.6    the same, with tia_feedback_width's    iip3_dbm -21.35 (recorded at 5 ps)
                                        patch                                  / -21.35
model of rx_hr, tt      107.5   68.1    lnta_tran and hr_mixer_tran at 10 ps   iip3_dbm -3.1320 / -3.1318
model of rx_hr, ss_hot          67.2    the same                               iip3_dbm -5.8908 / -5.8907
rf_blocker, tt          24.6    14.7    steps of 10 ps rather than 5 ps        drop_db 0.2918 / 0.2937
rf_blocker, ss_cold             14.9    the same                               drop_db 0.5741 / 0.5772
rf_noise, tt            164.5   161.7   the running transient saves the three  identical, nf_db 4.33336
                                        vectors that the post reads, not six
ir_drop, tt             450     328     the extraction is made once for each   identical, drop_mv 1.7753
                                        extraction style by make rc_extract    and gm_ms 45.389
                                        (signoff sim)
ir_drop, ss_hot                 307     the same, with the hrhc extraction     identical to 56e2a20,
                                        that ss_cold shares                    gm_ms 31.0819
make test               220     165     wrdata tables read by numpy's parser,  576 passed before, 582 after
                                        one BLAS thread, and rx_tran's tests
                                        on the shorter ramp start
ir_drop, tt and ss_hot  642     376     both receiver runs start from six      identical at the six digits printed,
                                        nodesets, the network is written with  drop_mv 1.77531 and 1.55,
                                        short node names, and the post runs    gm_ms 45.389 and 31.0819,
                                        on one BLAS thread (signoff sim, one   gm_no_contacts_ms 47.0525 and
                                        call for both corners after, one call  32.5294, gm_c_ms 52.5679 and
                                        a corner before)                       37.0481
ir_drop, cold corners           574     the same (ss_cold and ff_cold, one     identical to 56e2a20 at both,
                                        call for both corners)                 drop_mv 1.8277 and gm_ms 63.24
                                                                               at ff_cold, gm_ms 32.7108 at
                                                                               ss_cold
rf_noise, tt            204     130     the running transient on a uniform     nf_db 4.3334 / 4.3402,
                                        48th of the LO period with trtol 100,  noise_gain_running 4.0191 / 4.0205,
                                        rather than a 64th at the default      conversion_gain_running_db 23.970 /
                                        trtol, whose LO edges cut 29% of the   23.937
                                        window's steps (hand runs side by
                                        side)
rf_noise, ss_cold               120     the same (hand run)                    nf_db 3.9986 / 4.0021, noise gain
                                                                               4.1868 / 4.1878, gain 22.340 /
                                                                               22.322 dB
rf_noise, ss_hot                107     the same (hand run), with a uniform    nf_db 5.7354 / 5.7731 (128th
                                        128th as the reference (261 s)         5.7668), noise gain 4.3719 / 4.4034
                                                                               (4.3993), gain 22.219 / 22.135 dB
                                                                               (22.151 dB)
rf_noise, ff_cold               168     the same (signoff sim, less its 40 s   nf_db 3.2919 / 3.3092 (128th
                                        check), with a uniform 128th as the    3.3016), noise gain 3.6796 / 3.7835
                                        reference (278 s, hand run)            (3.7675), gain 24.386 / 24.460 dB
                                                                               (24.486 dB)
rx_hr rf_noise, tt      397     197     the running transient on a uniform     nf_db 3.7284 / 3.7309,
                                        48th with trtol 100 rather than a      noise_gain_running_rss 3.0454 /
                                        96th with trtol 14, and 1.5 us long    3.0449, gain 23.954 / 23.937 dB,
                                        rather than 1.7 us, so the window      hr3_db 61.32 / 61.24, hr5_db 61.21 /
                                        starts 0.5 us after the start rather   61.40, cm_offset_mv 2.565 / 2.560
                                        than 0.7 us (hand runs)
rx_hr rf_noise, ss_hot          188     the same (hand run)                    nf_db 5.0088 / 5.0114, rss 3.3116 /
                                                                               3.3075, gain 23.143 / 23.122 dB,
                                                                               hr3_db 62.23 / 62.12, hr5_db 61.30 /
                                                                               61.44
rx_hr rf_noise, cold            228     the same at ss_cold and ff_cold (one   ss_cold: nf_db 3.4965 / 3.4998, rss
                                        signoff sim call for all four corners  3.2625 / 3.2637, gain 23.040 /
                                        at -j 2, its mean a run with the       23.023 dB, hr5_db 61.24 / 61.62;
                                        check taken off)                       ff_cold: nf_db 2.7108 / 2.7127, rss
                                                                               2.6727 / 2.6717, gain 23.971 /
                                                                               23.952 dB, hr3_db 60.47 / 60.73
rx_hr rx_tran, tt       603     412     the ramp start on a uniform 64th of    settle_us 0.4740 / 0.4740, power_mw
                                        the LO period with trtol 100 rather    33.4022 / 33.4020, gain 30.4203 /
                                        than a 96th with trtol 14 (hand runs   30.4183 dB, cm_offset_mv 2.7101 /
                                        two side by side, before from the      2.7064, hr3_db 61.10 / 61.25,
                                        96th's signoff sim calls)              hr5_db 62.30 / 61.90, image
                                                                               rejection 77.84 / 76.60 dB
rx_hr rx_tran, ff_cold  629     423     the same                               settle_us 0.4031 / 0.4031, power_mw
                                                                               49.3765 / 49.3761, gain 31.2509 /
                                                                               31.2361 dB, cm_offset_mv 2.8340 /
                                                                               2.8274, hr3_db 60.78 / 60.87,
                                                                               hr5_db 63.94 / 64.00, image
                                                                               rejection 79.84 / 78.28 dB
rx_hr rx_tran, ss_hot   629     382     the same                               settle_us 0.5417 / 0.5417, power_mw
                                                                               23.3506 / 23.3506, gain 28.6613 /
                                                                               28.6698 dB, cm_offset_mv 2.8146 /
                                                                               2.8144, hr3_db 59.24 / 59.20,
                                                                               hr5_db 53.00 / 52.60, image
                                                                               rejection 71.71 / 70.27 dB
rx_hr rx_tran, ss_cold  603     393     the same                               settle_us 0.4865 / 0.4865, power_mw
                                                                               18.1305 / 18.1304, gain 28.8685 /
                                                                               28.8872 dB, cm_offset_mv 1.5792 /
                                                                               1.5781, hr3_db 60.71 / 60.78,
                                                                               hr5_db 57.75 / 57.62, image
                                                                               rejection 75.58 / 74.84 dB
rx_hr preset, tt        246     143     a uniform 48th of the LO period with   settle_us 0.4594 / 0.4594,
                                        trtol 100 rather than a 64th at the    cm_offset_mv 2.2044 / 2.2041, last
                                        default trtol, whose LO edges cut      move 0.064 / 0.064 mV
                                        35519 of its 68463 steps (hand runs
                                        two side by side, before from section
                                        lnta_rx_hr's transients)
rx_hr preset, ss_hot    252     139     the same                               settle_us 0.6063 / 0.6063,
                                                                               cm_offset_mv 2.6251 / 2.6270, last
                                                                               move 1.098 / 1.098 mV
rx_hr preset, cold              142     the same at ss_cold and ff_cold        ss_cold: settle_us 0.4948 / 0.4948,
                                        (their mean)                           cm_offset_mv 1.3076 / 1.3079, last
                                                                               move 0.113 / 0.116 mV; ff_cold:
                                                                               settle_us 0.3594 / 0.3594,
                                                                               cm_offset_mv 1.7007 / 1.7005, last
                                                                               move 0.032 / 0.039 mV
======================  ======  ======  =====================================  ====================================

ir_drop's time went into three runs of the resistance-extracted core (the
other two, on the capacitance-only core, take about 4 s each). ngspice's
``rusage`` on copies of the tt run folder of a592302 gave the table below
(the last row is the run's wall time in the ``signoff sim`` call).

==========================  =========  ================  ===============
Run                         Total, s   Netlist loading   Analysis
==========================  =========  ================  ===============
op_rc, core alone           51         41                3.5 (9 steps)
ac_rc, core_ac              94         43                46.5 (403 steps)
ac_rc_no_contacts, core_ac  105        not read          not read
==========================  =========  ================  ===============

The loading time is ngspice's front end, which scans every element line
once for each ``.param`` of the kit. The same 322 thousand resistors load
in 2 s without the kit, and the scan costs less on a shorter line. The
receiver's operating point needs 100 plain Newton steps and then 300 of
gmin stepping, which on 206 thousand equations cost 46 s. Started from the
four TIA outputs and the two TIA bias inputs, as the capacitance-only
ac_c run finds them, it converges in 10 or 11 steps (3.8 s) at tt and
ss_hot. At ss_hot the two bias inputs alone still led to gmin stepping.
A nodeset is only a starting point, so the operating point is the same and
every figure prints the same digits. ss_cold starts as well, but ff_cold
still falls back to gmin stepping in both runs of the resistance-extracted
core. There the capacitance-only run needs 773 steps, and nodesets on all
91 nodes outside the core still left 450 to 526, so ff_cold is now the
slowest corner (about 360 CPU-seconds against 168 at tt, estimated from
the two calls). Node names such as n4711 in place of
Magic's a_1039_n125.n40 shortened op_rc from 51 to 44 s. The gate
resistance solves took 45 CPU-seconds in numpy's spinning threads, against
0.5 s on one thread.

With these cuts a run at tt spends about 23 s in Python, 44 s in op_rc,
41 s in ac_rc and 53 s in ac_rc_no_contacts, so the loading of the three
large netlists is now most of it. ``make rc_extract`` was not changed.

The ramp start of rx_tran settles in at most 1.12 us from t = 0 (ss_cold),
and the preset start in at most 1.04 us. With runs of 2.4 and 2.3 us, each
start has about a quarter microsecond of margin before its last whole
baseband period, over which the figures are taken. The records of 56e2a20
cut at 2.2 us gave the same settling at every corner, but their 100 ns
means moved by up to 3 mV in the window, so the margin was not cut further.
The new window check reads at most 0.9 mV on the 2.4 and 2.3 us records.

The uniform steps were measured by hand runs of copies of the run folders
of 56e2a20 at a load average of 5 to 7, and checked with ``signoff sim`` at
tt and ss_hot on the committed decks. On rx_tran's 64th, trtol 30 alone,
which already cut no step, took 473 s at tt and read the gain as 31.0735 dB,
so the raised trtol and the 48th each save about a quarter. The grid is
uniform past the first 5 ns at tt, ss_hot and ff_cold (six shorter
steps, at the end of the supply ramp), and the image rejection at ss_hot
rose from 54.2 to 75.2 dB, because the four slots now see the same grid.
gain_step's figures moved by at most 0.007 dB in the gains, 0.003 dB in the
steps and 0.001 us in the settling at tt, and by at most 0.014 dB, 0.010 dB and
0.006 us at ss_hot, where its first step's 0.75 us is closest to the 0.8 us
that the post allows.

``make rc_extract`` took 703 CPU-seconds for its three extractions side by
side beside two of our other runs, and one of them alone took 177 s. One
extraction in four is saved overall, which is within the scatter of these
figures. The gain is that no ir_drop run extracts any more, so the runs are
shorter and the extraction runs beside the receivers' first runs. The numpy
parser reads rx_tran's 45 MB ramp record in 0.62 s against 2.0 s, with the
same values bit for bit.

For the two rf_noise cuts the tolerances were nf_db within 0.02 dB, each
noise gain within 0.5%, the conversion gain within 0.05 dB, and for
lnta_rx_hr's hr3_db and hr5_db 0.5 dB, because there they enter F_fold at
about 1e-6 and no row reads them from rf_noise. The hand
runs are copies of the clean-clone run folders of 80f119c, whose runs
before at tt reproduced that run's figures exactly.

lnta_rx_hr's rf_noise held them at every corner. nf_db moved by at most
0.0033 dB, the root sum of squares by 0.13%, every single path by 0.34%
(path 90 at ff_cold), the gain by 0.021 dB and hr3_db and hr5_db by
0.38 dB. Every step of the window is a 48th at the four corners (46080
steps). The largest move of the outputs' 100 ns common-mode means in the
window read 0.26 to 0.93 mV over the corners, against 0.26 to 0.99 mV
before (the post allows 10 mV). The running transient took 523010 Newton iterations before and
about half of that after, about 3.8 a time point on the 48th against 3.3
on the 96th. On a 1.7 us run from t = 0 on the 48th (tt), the window from
0.5 us read every noise gain within 0.02% of the one from 0.7 us, nf_db
within 0.0001 dB and hr3_db and hr5_db within 0.05 dB.

lnta_rx's rf_noise held them at tt and ss_cold. At ss_hot nf_db moved by
0.038 dB and the gain by 0.085 dB, outside both. A uniform 128th at ss_hot
read nf_db 5.7668 and the gain 22.151 dB, within 0.007 and 0.016 dB of the
48th, and a uniform 64th (trtol 100, 148 s) read 5.7702 and 22.146 dB. At
ff_cold the noise gain moved by 2.8% and the gain by 0.074 dB, and the
128th read them within 0.42% and 0.026 dB of the 48th. So the figures
before carried the grid's error, because the LO edges cut the four slots of
the 64th unlike one another at the hot and fast corners, as they did in
rx_tran. The cut is kept, and signoff/pending gives the nf row 5.77 dB at
ss_hot, missed as before.

For lnta_rx_hr's rx_tran the tolerances, set before the runs, were hr3_db
and hr5_db within 0.5 dB of the 96th, settle_us within 1 ns, the conversion
gain within 0.05 dB, power_mw within 0.01 mW, cm_offset_mv within 0.05 mV
and the image rejection, which no row reads, within 3 dB. The hand runs are
copies of the clean-clone run folders of 80f119c with only the tran line's
step and the trtol option changed, and the figures before are that run's. A
48th missed them (Tried and not kept), and the 64th held them at every
corner. hr3_db and hr5_db moved by at most 0.41 dB (hr5_db at tt and
ss_hot), the gain by 0.019 dB, power_mw by 0.0004 mW, cm_offset_mv by 0.007
mV and the image rejection by 1.56 dB (ff_cold), and settle_us read the
same. Every step after the end of the supply ramp at 100 ns is exactly a
64th, apart from the last, which ends the run at 2 us, so the window holds
61440 steps of the 64th at every corner. The largest 100 ns move in the
window read 0.39 to 1.12 mV over the corners, within 0.004 mV of the 96th.
The CPU times before are the 96th's ``signoff sim`` calls less their check
(section lnta_rx_hr's transients), not runs beside these, so the saving of
about a third carries the machine's scatter. On the committed deck
``signoff sim signoff/rx_hr.toml rx_tran --corner tt`` (ea86dbd) read every
figure as the hand run at tt did, in 480 CPU-seconds with its check of the
core.

For lnta_rx_hr's rx_preset the tolerances were settle_us within one LO
period, cm_offset_mv within 0.05 mV and the post's 2 mV test of the last
move passed as before. On the uniform 48th settle_us read the same at every
corner, cm_offset_mv moved by at most 0.002 mV and the last move by at most
0.007 mV, with 0.90 mV of margin left at ss_hot. Every step past the first
5 ns is exactly a 48th, apart from the last, which ends the run at 1 us
(45850 steps past 5 ns at every corner, against 65884 to 71034 on the 64th,
of which 29304 to 37657 were cut). The figures before are those of the
clean-clone run of 80f119c, and the hand runs are copies of its run folders
with only the tran line's step and the trtol option changed. On the
committed deck ``signoff sim signoff/rx_hr.toml rx_preset --corner
tt,ss_hot -j 1`` (ea86dbd) read the same figures as the hand runs, in 382
CPU-seconds for both corners with its check of the core.

Tried and not kept
~~~~~~~~~~~~~~~~~~

gain_step on the raised-cosine LO
  gain_step was run with lo_quad's raised-cosine phases (each held high
  until its first slot ends, as the pulse LO is), a behavioural 26 MHz clock
  and ramped control inputs, on a uniform 64th of the LO period. It had
  used 11.3 CPU-minutes at tt without finishing, against 10.7 for the whole
  pulse-LO run. The pulse LO's breakpoints and the truncation error already
  gave 67 time points an LO period (334975 over the 5.2 us), about what a
  uniform 64th gives.

KLU in gain_step
  With ``.option klu`` the pulse-LO run had used 11.2 CPU-minutes at tt
  without finishing, so the default solver stays.

Device bypass
  ``.option bypass=1`` saved 17% of the CPU time of 300 ns of rx_tran and of
  gain_step at tt. On the whole of rx_tran at tt, with trtol 30, the ramp
  start's 100 ns means still moved by 7.2 mV in its window (0.35 mV without
  bypass), settle_us read 1.113 against 0.964 us and the gain 30.952
  against 31.074 dB. Bypass keeps a device's last currents while its
  terminal voltages move by less than reltol, and the slow common-mode
  settling moves them that little over many steps.

rx_tran at a 32nd of the LO period
  On a uniform 32nd (trtol 100, hand run at tt) rx_tran took 280 s against
  344 s at a 48th, but the gain read 31.0232 dB against 31.0915 dB at the
  64th and 31.0758 dB at the 48th, and the image rejection 81.29 dB. The
  48th, within 0.02 dB of the 64th, is kept.

gain_step's first mode started in full gain
  The operating point has both enables low, so the first mode starts with a
  step from -6 dB to full gain at 1 ns. With the enables held at vdd by an
  ``.ic`` while the operating point is found, the first mode read settled on
  its first window (settle_start_us 0.501 against 0.626 at tt, a 1.3 us hand
  run of 157 s), so it could end about 0.3 us sooner, 6% of the run. It was
  run at tt only and is not adopted.

A shorter lead-in for rf_noise's running transient
  The I OTA's noise gain over a 1 us window read 4.0453 from 0.3 us, 4.0165
  from 0.4 us and 4.0191 from 0.5 us (tt, run from t = 0), so the record is
  still moving at 0.4 us and the 0.5 us lead-in stays.

A parallel build
  ``make -j 8 netlist layout merged_core model`` took 80 s against 74 s one
  target after another, because Magic's layout and the core's extraction
  form one chain that takes most of the time.

One deck for ir_drop's three large runs
  An op, then core_ac's ac, then the contact stacks shorted by ``alter`` and
  the ac again, in one ngspice run, read the network once. Each analysis
  after the first took about 70 s more than the analysis itself, because
  ngspice set the circuit up again and spent the time in a linked-list
  search over its nodes (perf on the stripped binary). That is more than a
  second load, so ir_drop keeps one analysis a run.

Nodesets on every node outside the core
  All 91 such nodes from ac_c's operating point gave 10 Newton steps, but
  each step then took 1.5 s, because ngspice handles every nodeset with a
  pass over all the nodes. Six are set.

Star-mesh elimination of the network's inner nodes
  Almost every unlabelled node of the network joins three resistors whose
  far ends are not joined to each other. Eliminating them where no
  resistor is added leaves 274 thousand of the 322 thousand resistors,
  which was not worth a netlist that differs from Magic's.

rx_tran at a 40th of the LO period
  The tolerances were settle_us within 1 ns, power_mw within 0.01 mW, the
  conversion gains within 0.05 dB, the common-mode offsets within 0.05 mV
  and the image rejection, which no row reads, within 3 dB. On a uniform
  40th (trtol 100, hand runs) rx_tran took 286 s at tt against 361 s on the
  48th beside it. The settling and power were unchanged at tt, ss_hot and
  ff_cold, the common-mode offsets moved by at most 0.0005 mV and the gain
  by 0.018, 0.015 and 0.020 dB. The image rejection moved from 82.59 to
  83.68 dB at tt and from 75.21 to 74.76 dB at ss_hot, but from 93.26 to
  98.48 dB at ff_cold, more than allowed, so rx_tran stays on the 48th.

Solver options for gain_step
  Over the first 300 ns of gain_step at tt (hand runs one after another),
  the deck as it is took 28.3 CPU-seconds for 12807 time points and 42271
  Newton iterations. Gear integration took 30.9 s and 13952 points,
  abstol = 1e-10 27.3 s, reltol = 2e-3 27.7 s with 3.4% fewer iterations,
  vntol = 1e-5 28.1 s and interp 27.6 s. None saves more than the scatter.
  The pulse LO's breakpoints set the grid (44 points an LO period), and a
  raised-cosine LO held high until each phase's first slot ends, on a
  uniform 48th, took 30.3 s for 13921 points.

d_cosim's irreversible option in gain_step
  With ``irreversible=1`` on the d_cosim model, 300 ns at tt took 16.2 s,
  but 1.2 us side by side took 75.4 s against 77.2 s for the deck as it is,
  and the whole run read every figure of gain_step to the digits printed
  at tt and ss_hot in 438 s. The short run was a low of the scatter, so
  the deck is unchanged. With d_cosim replaced by two XSPICE buffers (a
  measurement only), 1.2 us took 85.5 s against 93.7 s side by side, so
  the co-simulation costs under a tenth of gain_step.

Saved vectors
  Every long deck of ours already saves only what its post reads
  (gain_step 12 vectors, lnta_rx's rx_tran 11, lnta_rx_hr's rf_noise 10
  and lnta_rx's rf_noise 3), so none was dropped.

KLU for lnta_rx's rf_noise
  KLU for the running transient on the 48th took 125.9 s at tt against
  130.5 s, with the same figures. That is within the scatter, so the
  default solver stays.

A 64th for lnta_rx_hr's rf_noise
  A 1.7 us run from t = 0 on a uniform 64th with trtol 100 took 337.6 s at
  tt (104456 time points, 3.6 iterations each), against 241.4 s on the 48th
  (78344 points, 3.8 each). Over the window from 0.7 us it read nf_db
  3.7296, the root sum of squares 3.0479 and the gain 23.952 dB, against
  3.7309, 3.0448 and 23.937 dB on the 48th and 3.7284, 3.0454 and
  23.954 dB on the 96th. It was not closer on the noise gains, so the 48th
  is kept.

A 40th for the two rf_noise decks
  On a uniform 40th (trtol 100, hand runs) lnta_rx_hr's rf_noise took
  163 s at tt against 197 s on the 48th, but read the root sum of squares
  0.71% and path 90's noise gain 1.9% above the 96th and hr5_db 0.93 dB
  below it, outside the tolerances. lnta_rx's rf_noise took 82 to 95 s and
  stayed within them, with the gain 0.041 dB below the earlier deck at tt
  and the noise gain at ff_cold 0.44% above the 128th. With that little
  margin left, both decks keep the 48th, which rx_tran also uses.

A 0.4 us lead-in for lnta_rx_hr's rf_noise
  On the same 1.7 us runs, a window from 0.4 us read the root sum of
  squares 0.07% and hr5_db 0.39 dB above the one from 0.7 us on the 64th,
  and one from 0.3 us 0.4% and 1.9 dB away, so 0.5 us is kept.

Nodesets for ir_drop's op_rc at ff_cold
  op_rc falls back to gmin stepping at ff_cold (152 iterations, 20.4 s of
  analysis after 36 s of loading). With nodesets on rf, am_out and both
  gates and outputs at op_c's values it still did (155 iterations, 33.2 s),
  so op_rc keeps its plain start.

A 48th for lnta_rx_hr's rx_tran
  On a uniform 48th with trtol 100 (hand runs at tt and ff_cold side by
  side, 349 CPU-seconds each, 46080 steps of the 48th in the window)
  settle_us, power_mw (0.0012 mW), cm_offset_mv (0.018 mV) and the gain
  (0.018 dB) held the tolerances of the cut to a 64th, and the image
  rejection moved by 1.05 and 0.74 dB. hr3_db read 61.60 against 61.10 dB
  on the 96th at tt, and hr5_db 64.83 against 63.94 dB at ff_cold, outside
  the 0.5 dB allowed, so ss_hot and ss_cold were not run and rx_tran
  steps at a 64th.

A shorter preset start for lnta_rx's rx_tran
  The preset start's records of the clean-clone run of 80f119c (2.3 us)
  were read cut short at 2.25, 2.2, 2.1, 2.05 and 2.0 us, with the post's
  own functions and the ramp start's final values. settle_preset_us read
  the same at every corner and end, and the gain moved by at most
  0.003 dB at 2.2 us. The largest 100 ns move in the window grew from 0.08
  to 0.86 mV at 2.3 us to 0.12 to 1.51 mV at 2.2 us and 1.6 to 8.5 mV at
  2.0 us. The image rejection moved most. image_rejection_db, the lower of
  the two starts, fell at ss_cold from 80.75 dB to 72.36 dB at 2.25 us and
  to 69.24 dB at 2.2 us, and at ff_cold from 93.26 to 85.92 dB at 2.2 us,
  outside the 3 dB held for rx_tran's other cuts. A 0.05 us cut would save
  about 1% of the run, so the preset start keeps its 2.3 us and no run was
  made.

Schedule
~~~~~~~~

signoff starts a configuration's runs in the order of its rows and keeps a
slot for each run until it ends. Up to the clean-clone run of 80f119c the
receivers had twice the machine's cores each and lnta_core four slots, so
that their long transients (gain_step's rows come last) started within the
first minutes, and about forty runs shared the 8 cores. A run then takes
more CPU time than it does beside fewer runs. Copies of lnta_rx_hr's
rf_blocker run folder at tt (``ngspice -b`` with the run's own start-up
file, at most two other simulations on the machine) took 19.7 CPU-seconds
a run with ten copies at once and 22.8 s with thirty-six, and 22.3 to 23.1 s
with three copies beside five other simulations against 28.3 s with
twenty-four beside them. That is 16 to 25% more CPU for the same work, most
of the 1.27 times that the run of 80f119c took over the table above. Each
receiver now gets half the cores (4 slots on 8) and lnta_core a quarter (2),
about as many runs as cores. A model of the schedule (each run's CPU time
from the table, with the slow corners 10 to 20% longer and the cores shared
equally among the runs) gave about 25 minutes for the sign-off on 8 cores
at these slots, against about 31 at the old ones, with gain_step still
last. On 2 cores the same rule gives one slot a receiver, and the model
gives about 100 minutes. signoff/lnta_core.toml starts once ``make
rc_extract`` has built its three extractions beside the receivers' first
runs. A lower priority for the tests and lnta_core was considered and not
kept, because a starved run would finish alone at the end. The tests run
with one BLAS thread, because numpy's threads only compete with the
sign-off's runs.

With every cut of this section (lnta_rx_hr's below included), the
clean-clone run of 80f119c (.ci/run with an empty HOME on 8 cores) took
2100 s of wall time and 260.1 CPU-minutes (user 15362 s, system 246 s),
against 3318 s and 363 CPU-minutes for 56e2a20, with the same verdicts:
SIGNOFF PASS for signoff/lnta_core.toml and SIGNOFF OPEN for both
receivers with only their nf rows pending. It is still over both aims.
The long transients' wall times summed over their corners were 124
minutes for lnta_rx_hr's rx_tran, 115 for its rf_noise, 104 for gain_step,
102 for lnta_rx's rx_tran, 86 for rx_preset and 55 for lnta_rx's rf_noise,
about 2.3 wall-minutes a CPU-minute beside one another. The tests took
725 s of wall time beside the sign-off. lnta_rx_hr's configuration took
2028 s for its rows in that run, against its own aim of 15 minutes alone
on 8 cores, which no run measured. With the 48th and trtol = 100, lnta_rx's
rx_tran read the image rejection at 75.2 to 93.3 dB over the corners in
that run, where the cut steps of the 64th had given 54.3 dB at ss_hot and
39.3 dB at ff_cold in the run of 56e2a20.

Two transients of that run still have steps that the truncation error cut
at the LO edges, read from their saved time columns. In lnta_rx's rf_noise
(a 64th of the LO period, default trtol) 13441 to 19201 of the last 1 us's
63360 to 66720 steps are shorter than a 64th over the four corners, and in
lnta_rx_hr's rx_preset (a 64th, default trtol) 29424 to 37712 of its
66204 to 71348 steps are. lnta_rx's rf_noise now runs on a uniform 48th
(Cuts), and so does rx_preset.

The schedule was not changed for the cuts above. In the run of 80f119c,
lnta_rx_hr's four rx_tran runs started 82 s after its first runs, because
rf_balance's 80 runs came before them in its sixteen slots, and they ended
the sign-off at 2064 to 2090 s. From 1870 s only gain_step's ff_cold run,
ff_cold's ir_drop and those four were left, so the cores were not all busy
over the last 220 s. Starting rx_tran with the first runs would need more
slots than rows before it (about 100) and could gain at most those 82 s,
which no CI run has measured. With rf_noise of lnta_rx_hr now half as long,
its four runs no longer end with the last ones.

The clean-clone run of e2d6114 (.ci/run with an empty HOME on 8 cores),
with every cut of this section, the compensated path TIAs and their shorter
starts, the refitted model and the slots above, took 1567 s of wall time
and 153.0 CPU-minutes (user 8996 s, system 183 s). That is within both
aims, and 36 CPU-minutes under the table's estimate, most of it the runs'
own CPU time beside about ten others rather than forty. The verdicts were
those of 80f119c (SIGNOFF PASS for signoff/lnta_core.toml, SIGNOFF OPEN for
both receivers with only their nf rows pending), with 599 tests passed in
158 s beside the sign-off. The receivers' spec checks took 1302 s
(signoff/rx.toml) and 1054 s (signoff/rx_hr.toml), and lnta_core's 706 s.
gain_step's ff_cold run started last in lnta_rx's four slots and ran its
last minutes nearly alone, and lnta_rx's faults then took 209 s, so the
cores were not all busy over the last few minutes of the run.

signoff/rx_hr.toml alone (``signoff run signoff/rx_hr.toml -j 8`` in the
clone of that CI run, after it, on an otherwise idle 8-core machine) took
515 s of wall time and 59.7 CPU-minutes (user 3525 s, system 58 s), with
the same verdict, against its aim of 15 minutes.

lnta_rx_hr's transients
~~~~~~~~~~~~~~~~~~~~~~~

Most of the CPU time of signoff/rx_hr.toml goes into its three transients
with the LO running: rx_tran (2 us from the supply ramp), rf_noise (1.7 us
after its held-on analyses then, 1.5 us since the cut in Cuts above) and
rx_preset. Every time point of the
eight-phase receiver takes about 3.3 Newton iterations, and about two thirds
of the time is the devices' load, so the cost of these runs follows their
number of time points. We therefore cut time points and kept every row,
corner, sample and fault. rx_preset ends at 1.0 us instead of 1.2 us,
rf_noise's running transient steps at a 96th of the LO period instead of a
128th, and rf_blocker steps at 10 ps instead of 5 ps. rx_tran kept its
2 us and stepped at a 96th with trtol = 14 (the last entry below). Since
the cut in Cuts above it steps at a 64th with trtol = 100, and since the
path TIAs' first-stage CM loop was compensated (section Path TIAs) it runs
1.8 us and rx_preset 0.9 us.

The CPU times are user plus system time from ``/usr/bin/time``. For
``signoff sim signoff/rx_hr.toml BENCH --corner CORNER --out DIR`` the
call's own check of the extracted core (about 52 s) is taken off, and the
hand runs are ``ngspice -b run.sp`` in a copy of a sign-off run folder. The
decks are those of 5bc00a4 (before) and of this change (after), with the
extracted core and the schematic mixer, TIAs and recombiner. The machine
was shared with other simulations throughout, at a load average of 5 to 12
on its 8 cores and of 27 to 47 during the rx_preset run before the change,
so single times carry some tens of percent of noise. The figures before at
corners other than tt come from the clean-clone CI run of 56e2a20, whose
decks of these benches are those of 5bc00a4, and the runs before at tt
reproduced that run's figures exactly.

=====================  ==========  =========  ========================  ==================================  ==================================
Bench, corner          CPU before  CPU after  Change                    Figures before                      Figures after
=====================  ==========  =========  ========================  ==================================  ==================================
rf_noise, tt           600 s       400 s      running transient on a    nf_db 3.7277, noise gain 3.0426,    nf_db 3.7284, noise gain 3.0454,
                                   (hand)     96th, not a 128th, with   gain 23.951 dB                      gain 23.954 dB
                                              trtol = 14
rf_noise, ss_hot       not run     412 s      as at tt                  nf_db 5.0090, noise gain 3.3111,    nf_db 5.0088, noise gain 3.3116,
                                   (hand)                               gain 23.141 dB                      gain 23.143 dB
rf_noise, ss_cold      not run     418 s      as at tt                  nf_db 3.4972, noise gain 3.2642,    nf_db 3.4965, noise gain 3.2625,
                                   (hand)                               gain 23.039 dB                      gain 23.040 dB
rf_noise, ff_cold      not run     414 s      as at tt                  nf_db 2.7091, noise gain 2.6659,    nf_db 2.7108, noise gain 2.6727,
                                   (hand)                               gain 23.967 dB                      gain 23.971 dB
rx_preset, tt          354 s       246 s      run ends at 1.0 us,       settle 0.4594 us, last move         settle 0.4594 us, last move
                                              not 1.2 us                0.02 mV                             0.06 mV
rx_preset, ss_hot      not run     252 s      as at tt                  settle 0.6052 us, last move         settle 0.6063 us, last move
                                                                        0.10 mV                             1.10 mV
rf_blocker, tt         32.5 s      21.6 s     step 10 ps, not 5 ps      drop 0.2959 dB                      drop 0.2977 dB
                       (hand)      (hand)
rf_blocker, ss_cold    not run     19.9 s     as at tt                  drop 0.5773 dB                      drop 0.5803 dB
                                   (hand)
rf_blocker, ss_hot     not run     18.4 s     as at tt                  drop 0.4222 dB                      drop 0.4260 dB
                                   (hand)
=====================  ==========  =========  ========================  ==================================  ==================================

rf_noise's noise gain is the root sum of squares of the four paths, and its
gain the running conversion gain at 1 MHz. The last move is the largest
change of a settling level between the preset start's last two 100 ns
blocks, which the post bounds at 2 mV. Every row that these benches judge
is met as before, and the nf row at ss_hot is missed by as much as before.

A 96th of the LO period for rf_noise
  A 96th (10.85 ps) still puts a whole number of steps (12) into every LO
  slot. At tt, ss_cold and ss_hot every step of rf_noise's window was
  exactly a 96th. At ff_cold the truncation error shortened 16459 of its
  94225 steps to 0.86 to 0.99 of a 96th, and hr3_db and hr5_db, which
  enter F_fold at about 1e-6, moved by 0.3 and 0.7 dB. ``option trtol=14``
  before the transient lets the error estimate ask for a longer step than
  the maximum, so every step of the window is a 96th again at every corner,
  and hr3_db and hr5_db at ff_cold read within 0.02 dB of a 128th. nf_db
  then moves by at most 0.002 dB. The Newton iterations per time point
  stay at 3.3, so the 25% fewer time points save about a quarter of the
  transient.

A 96th of the LO period was not enough for rx_tran
  The ramp start on a 96th read these figures against the 128th (hand runs
  of copies of the CI run folders):

  =========  ===============  ===============  ================  ======================
  Corner     hr3_db           hr5_db           image rejection,  steps cut in the
             128th, 96th      128th, 96th      dB, 128th, 96th   window on a 96th
  =========  ===============  ===============  ================  ======================
  tt         61.26, 61.30     62.25, 62.20     77.5, 78.3        none
  ss_cold    60.80, 60.83     57.96, 57.65     76.2, 75.2        none
  ss_hot     59.30, 59.30     52.95, 52.85     71.1, 70.6        none
  ff_cold    60.83, 59.18     64.10, 63.78     78.7, 73.4        16300 of 93299
  =========  ===============  ===============  ================  ======================

  At ff_cold the truncation error shortened steps throughout the window,
  the phases' grids differed and hr3_db fell by 1.7 dB. The run at tt took
  644 s of CPU against 818 s on the 128th, so a 96th alone was not kept. An
  80th was worse, with 18884 of the window's 78339 steps cut and hr5_db
  2.6 dB low already at tt.

A 96th with trtol = 14 for rx_tran
  The ramp start was then run on a 96th with ``option trtol=14`` before the
  transient, as rf_noise runs (``signoff sim signoff/rx_hr.toml rx_tran
  --corner tt,ss_cold -j 2`` and then ss_hot,ff_cold, on 8e02b23 with the deck
  changed, extracted core and schematic baseband). The figures on the 128th
  are those of the clean-clone CI run of 56e2a20, whose deck is unchanged.

  =========  ==============  ==============  ==============  ===============  ==========  ========
  Corner     hr3_db,         hr5_db,         image           conversion       steps cut   CPU s a
             128th / 96th    128th / 96th    rejection, dB   gain, dB         in the      run, 96th
                                                                              window
  =========  ==============  ==============  ==============  ===============  ==========  ========
  tt         61.26 / 61.10   62.25 / 62.30   77.48 / 77.84   30.418 / 30.420  none        603
  ss_cold    60.80 / 60.71   57.96 / 57.75   76.15 / 75.58   28.874 / 28.869  none        603
  ss_hot     59.30 / 59.24   52.95 / 53.00   71.07 / 71.71   28.662 / 28.661  none        629
  ff_cold    60.83 / 60.78   64.10 / 63.94   78.67 / 79.84   31.247 / 31.251  none        629
  =========  ==============  ==============  ==============  ===============  ==========  ========

  trtol = 14 kept every step of the window at exactly a 96th at every
  corner (92160 steps), apart from the last, which ends the run at 2 us as
  it does on the 128th. hr3_db and hr5_db stayed within 0.21 dB of the
  128th. settle_us was unchanged at every corner, power_mw moved by at most
  0.001 mW, cm_offset_mv by 0.003 mV, the transfers at 2 and 3 MHz by
  0.003 dB, the tones' mixer currents by at most 1.0% (5 LO at ss_cold),
  and the largest 100 ns move in the window by 0.009 mV (1.12 mV at ff_cold
  against the post's 10 mV). Two figures moved by more than the tolerances
  set before the runs: the image rejection at ff_cold rose by 1.17 dB
  (1 dB asked), and hr3_read_db at ss_hot fell by 0.45 dB (0.3 dB asked of
  the plain readings). Both are readings near 60 and 80 dB whose residues
  sit at the start's floor and are known to a few dB (section Second top
  level), and the rows' own figures, hr3_db and hr5_db, moved by at most
  0.21 dB, so rx_tran now runs on a 96th with trtol = 14. The CPU time is
  user plus system time of each pair of corners side by side, less the
  call's 52 s check, halved. It compares with 818 s on the 128th at tt, so
  the change saves about 14 CPU-minutes over the four corners. The machine
  carried other work at a load average of 3.8 to 5.7 on its 8 cores.

The end of the preset start
  The preset start's figures at 1.0 us were first read from the 1.2 us runs
  of the CI run at all four corners, cut at 1.0 us. On the same grid a
  shorter run is exactly the beginning of the longer one. The settling moved
  by one LO period at most (ss_cold and ss_hot), and the largest move over
  the last two blocks was 1.10 mV (out_p at ss_hot) against the post's
  2 mV. An end at 0.9 us moved the settling at ss_hot by five LO periods,
  and an end at 0.8 us failed the 2 mV test at ss_cold and ss_hot, so the
  run ends at 1.0 us. The runs of the table confirm the cut figures.

What was not changed
  Over the first 300 ns of the ramp start at tt (hand runs), ngspice's
  bypass, reltol = 2e-3 and abstol = 1e-10 each left the Newton iterations
  within 2.5% of the defaults and the CPU time unchanged, so no tolerance
  was changed. rx_tran kept its 2 us then. Cut at 1.9 us, its window started
  in the tail of the start, and at ss_hot the floor rose from 35 to 44 uV
  and hr5_db fell from 52.95 to 51.92 dB (41.3 dB when cut at 1.8 us). The
  compensated path TIAs settle sooner, and 1.8 us now reads hr5_db 54.4 dB
  at ss_hot (section Path TIAs).
  rf_noise kept its 0.7 us of settling then. It has since moved to 0.5 us
  on the final path TIAs (Cuts).
  rf_blocker keeps its 40 ns, because the couplers are still settling at
  30 ns, where the drop at ss_cold reads 0.007 dB lower.

Taking tt's times for every corner, the three long transients take about
100 CPU-minutes for the four corners, against about 118 before, and one run
of rx_tran takes under 14 minutes alone. The short benches add about
10 CPU-minutes (hand runs at tt: loops 13 s, rf_balance, hr_weights and
rf_ac under 2 s a run, before their posts).
