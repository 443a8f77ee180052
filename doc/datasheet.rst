Noise-cancelling LNTA receiver front end
========================================

``lnta_rx`` is the first stage of an NB-IoT receiver for 450 to 960 MHz on
SKY130. It takes the antenna directly, with no SAW filter and no inductor, and
hands I and Q voltages to the baseband at a common mode of VDD/3. A
noise-cancelling low-noise transconductance amplifier (LNTA) turns the antenna
voltage into a balanced current, a 25% passive quadrature mixer commutates
that current into two transimpedance amplifiers (TIAs), and the TIAs turn it
into voltage. Voltage gain appears only at baseband, after the TIA input
capacitors have shunted the blockers away.

The LNTA is three CMOS inverters built from one unit inverter (nfet_01v8_lvt
5/0.15 um and pfet_01v8_lvt 10/0.35 um, four fingers each). Am, 15 units with
the feedback resistor Rf, matches the 50 ohm antenna with its input resistance
of about 1/gm. The gmn bank (24 units) senses the RF node and the gmp bank
(4 units) senses Am's output. Am's own noise reaches both nodes with the same
sign, so it leaves the banks as common mode and cancels in the differential
current, while the signal, inverted once more by Am, adds. Each bank gate is
AC-coupled and self-biased at its trip point by a res_high_po resistor from
its output (Rbn, Rbp). A MIM capacitor on out_n (C_lag) lags the n path towards
Am's output pole on the p path, so that the two outputs stay close to phase.

The bank outputs reach the mixer through 30 pF couplers. The mixer is eight
nfet_01v8 switches (W 120 um, L 0.15 um), which connect mix_p and mix_n to the
I and Q TIA inputs during lo_0, lo_90, lo_180 and lo_270. Each TIA is a
two-stage Miller OTA with class-AB outputs and a 1.6 mA first stage sized
for low noise in the channel, R_F of 742 ohm and C_F of 53 pF per side (a
4 MHz pole), an input shunt C_sh of 255 pF differential, and
resistive-sense common-mode feedback that also sets the mixer's DC level. A
current mirror copies the 20 uA reference into each TIA, and a res_high_po
divider makes vcm = VDD/3.

Only the LNTA core (``lnta_core``: Am, Rf, both banks with Rbn and Rbp,
C_lag, and the gain segments' switches and shunt loads) is drawn, in 34,908
um2 (``signoff run signoff/lnta_core.toml``). The couplers, the mixer, the
TIAs and the bias mirror are schematics with estimated wire loads. Their MIM capacitors, counted from the schematics in
30 x 30 um units, take about 0.43 mm2, of which 0.26 mm2 is C_F and C_sh
and 0.12 mm2 the OTAs' Miller capacitors.

Symbol and schematic
--------------------

.. image:: lnta_core_symbol.png
   :alt: Symbol of lnta_core

.. image:: lnta_core_schematic.png
   :alt: Schematic of lnta_core

.. image:: lnta_unit_schematic.png
   :alt: Schematic of the unit inverter lnta_unit

.. image:: lnta_core_layout.png
   :alt: Layout of lnta_core

The core's ports rf_fb, gate_n_fb and gate_p_fb are the far ends of Rf, Rbn
and Rbp, so that the drawn cell holds no ideal element. ``lnta_rx`` joins them
to rf, gate_n and gate_p.

Pins
----

The pins of ``lnta_rx``, in its port order:

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Direction
     - Voltage range
     - Notes
   * - rf_in
     - RF
     - input
     - DC set by the antenna side (0 V in the testbenches), blocker up to
       -20 dBm (32 mV peak at a matched pin)
     - 50 ohm, 450 to 960 MHz, through the on-chip 30 pF C_in
   * - lo_0, lo_90, lo_180, lo_270
     - clock
     - input
     - 0 V to vlo, with vlo = vdd in every testbench
     - 25% LO phases; lo_k is lo_0 delayed by k/360 of the LO period; two
       switch gates a phase, about 0.36 pF when on (120 um switches, twice
       the first cut's, so an LO driver switches about 1.1 mW a phase at
       960 MHz and 1.8 V)
   * - bb_ip, bb_in, bb_qp, bb_qn
     - analog
     - output
     - common mode VDD/3 (0.57 to 0.63 V); the output stage was sized for a
       swing of 0.45 V per side below it
     - I and Q; a tone above the LO gives Q leading I by 90 degrees
   * - seg_en_0, seg_en_1
     - digital
     - input
     - 0 V or vdd, from gain_control's seg_en[0] and seg_en[1]
     - gain segment enables, high for on (both high in full gain); each
       drives one segment's seven footer gates and, through an inverter in
       the core, its seven header gates
   * - ibias
     - bias
     - input
     - about 0.8 V at tt, the gate-source voltage of the mirror's nfet_01v8
       diode
     - 20 uA into the pin
   * - vdd
     - supply
     - power
     - 1.7 to 1.9 V
     - LNTA, TIAs and bias; the LO drivers are not supplied from it
   * - vss
     - ground
     - power
     - 0 V
     - ground and substrate

Operating conditions
--------------------

Every figure of this datasheet was simulated under these conditions. The LO
drivers are outside the IP and are not counted in its power.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply vdd
     - 1.7 to 1.9 V (1.8 V at tt, 1.7 V at the slow corners, 1.9 V at the fast
       corner)
   * - Temperature
     - -40 to 85 C
   * - LO frequency
     - 450 to 960 MHz; the testbenches with the LO running use 960 MHz
   * - LO drive
     - four pulse sources from 0 V to vlo = vdd, 25% wide at their 50% points,
       50 ps rise and fall, 25 ohm each
   * - Bias current
     - 20 uA into ibias, taken from vdd and counted in the power
   * - RF source
     - 50 ohm; held at 290 K for noise at every corner
   * - Baseband load
     - 2 pF from each of bb_ip, bb_in, bb_qp and bb_qn to vss

Adjacent LO phases must not conduct together. The switches turn on only above
about 70% of vlo, which leaves a gap at each edge with 50 ps edges. An LO
swing above vdd was not simulated.

Design choices
--------------

Cancelling Am's noise needs gmn/gmp = Rf/Rs + 1, and balancing the two outputs
needs gmn/gmp = abs(Av), with abs(Av) near Rf/Rs - 1. Both can't hold at once,
so the ratio sits between them and we accept some residual Am noise for it.
The drawn core has Rf = 275 ohm (Rf/Rs = 5.5, res_high_po 5.73 um wide so that
its head resistance stays small) and gmn/gmp = 24/4 = 6.0, between the balance
ratio abs(Av) of 4.7 to 5.1 at 960 MHz and the cancellation ratio of 6.5.
C_lag is two 17.3 x 17.3 um MIM units, 1.2 pF. With the LO running the
mixer switches C_lag's charge into the TIA inputs, which raises the OTA's
noise gain, and each 0.4 pF more buys only 1.5 to 2 degrees of phase for
about 0.1 dB of noise figure at tt, where the nf row has 0.16 dB to spare.
The same value serves the harmonic-recombination receiver (*Design notes*,
section TIA, Phase imbalance after the 120 um switches).

C_lag corrects the phase of the signal but not of Am's own noise, which
reaches rf from am_out through Rf and so carries Am's output pole on both
paths. The equaliser therefore costs noise. Its cost and that of the ratio, on
the schematic at 960 MHz with the noise figure of the held-on RF path (F_rf),
from the ratio sweep (*Gm ratio, Rf and C_lag sweep*, made by ``make
ratio_sweep``):

.. list-table::
   :header-rows: 1

   * - Point
     - Corner
     - NF dB
     - Am noise %
     - Gain imbalance dB
     - Phase imbalance deg
   * - 20/4, balance ratio
     - tt / ss_hot
     - 2.98 / 4.10
     - 6.42 / 11.92
     - 1.79 / 1.70
     - 3.4 / 1.6
   * - 24/4, chosen
     - tt / ss_hot
     - 2.85 / 3.90
     - 5.14 / 10.04
     - 0.43 / 0.31
     - 3.9 / 2.1
   * - 26/4, cancellation ratio
     - tt / ss_hot
     - 2.79 / 3.82
     - 4.74 / 9.38
     - 0.16 / 0.29
     - 4.2 / 2.3
   * - 24/4 without C_lag
     - tt / ss_hot
     - 2.80 / 3.71
     - 2.23 / 4.05
     - 0.39 / 0.84
     - 14.2 / 18.1
   * - 24/4, Rf 300 ohm
     - tt / ss_hot
     - 2.71 / 3.75
     - 5.80 / 11.18
     - 0.86 / 0.79
     - 4.4 / 2.7

On the schematic the cancellation ratio (26/4) reads 0.06 to 0.08 dB less
noise than the chosen 24/4 and now balances the gain as well (0.16 and
0.29 dB against 0.43 and 0.31 dB). We keep 24/4 because the gain steps of
later work switch its units in proportion (18/3 and 12/2), which 26/4 does
not allow. C_lag costs 0.05 dB at tt and 0.19 dB at ss_hot, about doubles
the residual Am noise and takes Gm from 40.4 to 38.2 mS at ss_hot, for a
phase imbalance of 2.1 to 3.9 degrees in place of 14.2 to 18.1. One Rf step
up (300 ohm) reads 0.14 to 0.15 dB less noise, with S11 still at -14.8 dB or
better, but 0.79 to 0.86 dB of gain imbalance, which the gm ratio would have
to follow. The sweep covers tt and ss_hot only, while ff_cold is where the
extracted core's S11 is tightest.

On the extracted core the layout adds 70 fF on am_out, which lags the p path
further, so C_lag grew from 1 pF to 1.6 pF and the gmn bank from 22 to 24
units to recentre the gain. At ss_hot those two steps took the held-on noise
figure from 4.13 to 4.18 dB and the residual Am noise from 10.4 to 12.6%, with a
phase imbalance of 4.6 degrees before mismatch (*Design notes*, section LNTA
core, ``signoff sim`` of rf_ac, rf_balance and rf_noise on Magic's extracted
netlist before its fingers were merged). The resistance-extracted core then
read under 30 mS at the slow corners, because the units' own source contacts
take about 10% of Gm there. The mixer switches went from 60 to 120 um, C_gn
from 10 to 15 pF, C_gp from 2 to 3 pF, the output couplers from 20 to 30 pF,
C_lag to 2.4 pF for the lower switch resistance, and Am from 13 to 15 units
(*Design notes*, section Drawn core). The quiet TIA then took C_lag back to
1.2 pF (*Design notes*, section TIA). The figures of the sign-off run are in
the tables below.

Performance
-----------

Every figure below was printed by a testbench, and each table names the run
that made it and the view that the testbench simulated. Extracted core means
the LNTA core as Magic extracts it from its layout (capacitance only, each
group of parallel fingers merged into devices of the schematic's geometry),
with the mixer, TIAs and bias mirror as schematics. signoff's own table reads
"met on the schematic" in this configuration of kind models, so the tables
name the core's view from each run's own netlist instead. Model figures come
from the Verilog-A behavioural model and say so.

Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~

.. include:: datasheet_figures.rst
   :start-after: .. <rows>
   :end-before: .. </rows>

Input match, transconductance and blocker
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The blocker figures come from a held-on transient of 40 ns, so they show the
short-term drop with the bank gates still at their DC (see `Self-bias drift
under a long blocker`_).

.. include:: datasheet_figures.rst
   :start-after: .. <rf>
   :end-before: .. </rf>

.. image:: rf_ac.png
   :alt: S11 and Gm from 450 to 960 MHz at each corner

The curves of this plot and the next come from ``make plots``, which reruns
rf_ac and rf_noise on the extracted core at each corner with ``signoff sim``,
outside the sign-off run.

Noise
~~~~~

ngspice has no periodic noise analysis, so the noise figure that the noise
rows judge is an estimate of the clocked receiver's noise. rf_noise builds it
from ``.noise`` in the held-on state and a short transient with the LO
running. Held on, lo_0 sits at vlo and the other phases at 0 V, so mix_p feeds
i_p and mix_n feeds i_n through the I switches. The 50 ohm source is held at
290 K while the circuit runs at the corner's temperature. In units of the
source's own noise, the estimate is F = F_rf + F_fold + F_bb:

- F_rf is the held-on RF path, ``.noise`` of i_d = (i_p - i_n)/2 at
  960 MHz. i_d is read through the mixer-input ammeters into a
  current-controlled source on a node of its own.
- F_fold is the noise that the 25% mixer converts from the odd harmonics of
  the LO. Its switching waveform (+1 during lo_0, -1 during lo_180, 0
  between) has harmonics of 1/k of its fundamental, so the held-on
  ``.noise`` of i_d at 3, 5, 7 and 9 LO is weighted 1/k^2 and divided by the
  source's own output noise at the LO.
- F_bb is the TIAs' noise at baseband. The held-on ``.noise`` of the I
  output from 1 kHz to 10 MHz gives each device's part, and the I OTA's part
  is scaled by (NG_run/NG_held)^2. NG_held is the OTA's held-on noise gain at
  each frequency, and NG_run the one that the transient with the LO running
  measures at 1 MHz. At frequencies where NG_held is the larger, the OTA's
  part is kept as it is. The sum is averaged over 1 to 90 kHz and divided
  by the source noise that reaches the I output through the conversion gain
  measured in the same transient, with both sidebands, because both fold
  onto I.

rf_noise prints each part and three noise figures: nf_rf_db (F_rf alone),
nf_rf_bb_db (F_rf + F_bb) and nf_db (the whole estimate, which the rows
judge). The harmonic-recombination baseband of later work removes most of
F_fold, so nf_rf_bb_db is close to what it would leave. F_bb is also given
over 1 to 15 kHz, where the innermost subcarriers sit and flicker noise is
highest. The shares of each block are shares of the held-on RF path's output
noise power at 960 MHz, so the residual Am noise after cancellation is its
own row.

The estimate leans on NG_run at 1 MHz over the whole channel. It reads above
the in-channel noise gain, because the TIA's input shunt adds to the noise
gain at 1 MHz, so F_bb leans high. The record ``make clocked_noise_gain``
measures the running noise gain at 40 and 80 kHz beside rf_noise's figure,
and *Design notes*, section TIA, gives how close the two are. F_bb leaves out
the LNTA, the mixer and the Q TIA, whose share of the held-on baseband noise
is printed. No simulation holds the gate resistance, which is estimated by
hand in `Gate resistance of the unit devices`_ together with the whole
estimate that it gives.

.. include:: datasheet_figures.rst
   :start-after: .. <noise>
   :end-before: .. </noise>

.. image:: rf_noise.png
   :alt: Noise figure of the held-on RF path from 450 to 960 MHz at each corner

The plot above is F_rf alone over the band, with nf_rf_db at its 960 MHz
end. The plot below is the estimate's density at the I output from 1 kHz to
10 MHz, the held-on ``.noise`` with the I OTA's part scaled by
(NG_run/NG_held)^2, beside the source noise that reaches the output and the
held-on parts of the OTA and of R_F with the bias mirror. It is made by
``make noise_density``, which runs rf_noise at tt and ss_hot on the extracted
core with ``signoff sim``, outside the sign-off run. The shaded band is F_bb's
1 to 90 kHz. The bb_noise testbench (``make bb_noise``) still refers the
TIA's held-on noise at 100 kHz to the pin, a figure that F_bb supersedes.

.. image:: rf_noise_density.png
   :alt: Noise density at the I output from 1 kHz to 10 MHz at tt and ss_hot, estimate and its parts

Stability
~~~~~~~~~

Each loop is broken by double injection in the loops testbench, Am's with the
source and C_in in place, where its gain falls through 0 dB near the C_in
corner. A margin where the loop gain never crosses 0 dB reads 180 degrees. The
two bank self-bias loops have the same low-frequency gain, gm ro of the unit,
because both banks are made of the same unit at the same trip point.

.. include:: datasheet_figures.rst
   :start-after: .. <loops>
   :end-before: .. </loops>

The OTA's first stage has a common-mode loop of its own (xa and xb through
R1 onto cmx, the loads' gates), which the loops testbench breaks at the
zero-volt probe Vcmx_probe of each OTA. Two rows of the project's own judge
it: tia_first_stage_cm_margin (at least 45 degrees, worse of I and Q) and
tia_first_stage_cm_crossing (its 0 dB crossing, shown). On lnta_rx the
margin reads 35.4 degrees at 3.1 MHz at tt and 32.6 to 38.8 degrees over
the corners (``signoff sim signoff/rx.toml loops`` at each corner, extracted
core), so the row misses and is in signoff/pending.

Whole receiver with the LO running
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

rx_tran ramps the supply in 100 ns with the LO running at 960 MHz and a tone
at LO + 1 MHz at -50 dBm, then starts again with the TIA nodes preset to vdd.
The conversion gain is abs(V_I - j V_Q)/(2 abs(v(rf_in))) over the last whole
1 MHz period, the lower of the two starts. Settling is the time until the
LO-period averages of am_out, out_p, out_n and both TIA output common modes
stay within 10 mV of their final values. The row startup_cm_excursion, of
the project's own, asks each start's TIA output common modes to stay within
5 mV of their own final values from 0.5 us after the release (the end of
the ramp, or t = 0 for the preset start). They ring after both starts, and
the last excursion ends 0.88 to 1.13 us after the release over the corners
(``signoff sim signoff/rx.toml rx_tran`` at each corner), so that row misses
and is in signoff/pending.

.. include:: datasheet_figures.rst
   :start-after: .. <transient>
   :end-before: .. </transient>

Gain steps
~~~~~~~~~~

The LNTA has two reduced-gain modes. Each switches off units of both banks
in proportion, through the footer and header of every unit, so gmn/gmp stays
as in full gain, and Am and Rf stay on in every mode. gain_control takes a
gain code when load is high at a rising edge of the 26 MHz control clock and
changes both segment enables together on that edge. Reset selects full gain.

=========  ==================  ===========  ===========  ===========
Gain code  Mode                gmn units    gmp units    seg_en[1:0]
=========  ==================  ===========  ===========  ===========
0          full gain           24           4            11
1          -2.5 dB             18           3            01
2          -6 dB               12           2            00
3          reserved, full      24           4            11
=========  ==================  ===========  ===========  ===========

A disabled unit is off at both devices, and its drain stays on its bank's
output. Switching units off would also take their output conductance off the
bank outputs, so that the units left on would deliver more of their current
to the mixer and the steps would come out smaller than the unit counts (the
-6 dB step read -5.44 dB at tt). A shunt load on each bank output, a
res_high_po pair to vdd and vss that is switched in while its segment is off,
takes that conductance's place. Its Thevenin voltage sits at the units' trip
point, so it draws no current from the bank, but it takes 0.94 mA from the
supply for each gmn segment and 0.16 mA for each gmp segment while it is in.
The core then takes 12.75, 11.78 and 10.81 mA in the three modes at tt. Each
load is 1.55 times the output conductance of the units it stands in for,
which centres the steps over the corners with the LO running.

The gain_step testbench runs the whole receiver with the LO running and
gain_control co-simulated in Icarus, and steps from full gain to -6 dB, to
-2.5 dB and back to full gain. The tone is at LO + 1 MHz at -50 dBm, and each
mode's conversion gain is the wanted sideband, as in rx_tran, fitted over the
last 500 ns of the mode. The settling runs from the enable edge until the
wanted amplitude over a 500 ns window stays within 0.1 dB of the mode's final
value, and am_out, out_p, out_n and the TIA output common modes within 10 mV.
The rows are the project's own: each step within 0.5 dB of its nominal size
(-6.02, +3.52 and +2.50 dB) and each settling within 2 us, at every corner.

.. list-table:: Gain steps, gain_step, extracted core with the schematic mixer, TIAs and bias mirror, gain_control in Icarus, the clean-clone CI run of commit 58e7d37 (2026-12-20)
   :header-rows: 1

   * - Corner
     - Full gain, dB
     - -6 dB mode, dB
     - -2.5 dB mode, dB
     - Steps, dB
     - Worst step error, dB
     - Worst settling, us
   * - tt
     - 31.03
     - 25.06
     - 28.57
     - -5.97, +3.51, +2.47
     - 0.05
     - 0.62
   * - ss_cold
     - 29.49
     - 23.30
     - 26.93
     - -6.19, +3.63, +2.56
     - 0.17
     - 0.68
   * - ss_hot
     - 29.45
     - 23.29
     - 26.90
     - -6.16, +3.61, +2.55
     - 0.14
     - 0.75
   * - ff_cold
     - 31.81
     - 25.98
     - 29.41
     - -5.83, +3.43, +2.38
     - 0.19
     - 0.65

Each mode's S11, Gm, noise figure and model IIP3 at every corner are in the
*Gain modes* table, made by ``make gain_modes`` from signoff sim runs of
rf_ac, rf_noise and model at every corner on commit 4ca1b95 (2026-12-20),
extracted core. Held on, the Gm steps are -2.43 and -5.89 dB at tt and -2.40
to -2.50 and -5.82 to -6.05 dB over the corners, S11 stays at -11.5 dB or
better in every mode, and the noise figure at tt is 4.34, 5.31 and 7.16 dB in
the three modes. The rows of the specification apply in full gain.

Trim sensor
~~~~~~~~~~~

gm_sense tells gain_control whether the bank units are weak, and the logic
takes its decision into its trim register. The cell stands on its own with
its testbench and rows: the trim groups that the register is meant to switch
in are not part of the core yet (design notes, section PVT trim), so neither
receiver carries the sensor, both run untrimmed at every point, and the
noise row at ss_hot stays open. The figures below are from the gm_sense
testbench on the schematic (``signoff sim signoff/rx.toml gm_sense`` and
``make gm_sense_points``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Condition
   * - Threshold, gm/T of the unit
     - 7.64 uS/K
     - tt, 1.8 V, 27 C; it follows 1/(Rp vdd), 6.76 uS/K at ss_hot and
       9.00 uS/K at ff_cold
   * - Error at 3 sigma, every part's mismatch together
     - 4.2% (4.8% as the root sum of the parts)
     - 20 fixed-seed samples at tt
   * - Bias reference assumed
     - 20 uA within 10%
     - ib at 18 and 22 uA moves the reading by +0.08% and -0.07%; the
       threshold itself is set by the PTAT resistor, not by ib
   * - Decision over 20 samples
     - never weak at tt (margin +24 to +30%), always weak at ss_hot (-14 to
       -9%) and at tt, 1.7 V, 85 C (-11 to -7%)
     - rows gm_sense_typical, gm_sense_hot and gm_sense_hot_low
   * - Settling, sense_en to weak
     - at most 300 ns (73 to 197 ns at the sixteen points)
     - row gm_sense_settle
   * - Supply current
     - 4.4 mA with sense_en high, 7 nA with it low (2 uA at ff, 85 C)
     - tt unless named; row gm_sense_idle at most 5 uA

The decision is taken at reset release and at each retrim strobe, never
during reception. A retrim is due before reception whenever the die
temperature or the supply has moved since the last decision, and reset must
be released only with vdd in its range, because a decision taken on a
ramping supply reads a weak gm.

Trim map
~~~~~~~~

The trim map puts each receiver's rows beside the sensor's decision at 28
points: tt, ss and ff at -40, 27, 55 and 85 C and at 1.7 and 1.9 V, and tt,
sf and fs at 1.8 V and 27 C, and tt at 1.8 V and 40 C. Each point takes the
passive corner of its process (high at ss, low at ff, nominal otherwise).
Only the untrimmed state exists, because the core's trim groups are not
landed, so both receivers run with the TIAs' trim held low and the columns of
the trimmed state are not built. The decision stands beside each point as
the sensor would take it there.

The figures are from one run of ``make trim_map`` with its simulations at
commit 2de57ff, which later commits leave unchanged, on the schematic blocks
with the extracted core (merged fingers): nf from rf_noise, S11 and
Gm from rf_ac, and the phase and gain imbalance from rf_balance's nominal
circuit, with no mismatch sample. The sensor's columns come from the gm_sense
testbench at the same points (schematic). Neither receiver carries the
sensor, so both tables take them from lnta_rx's run. The reading is the
figure that the sensor decides on (weak under 7.64 uS/K), and the unit's
gm/T is that of the unit bench's device pair at the point. The points are
in falling reading, and a point's name gives its process, supply and
temperature (m40 for -40 C) unless it is a locked corner. A figure marked
missed misses its row, and every other figure meets it.

lnta_rx untrimmed, imbalance of the nominal circuit (no mismatch sample):

==========  =========  =======  ====  ============  =======  ======  ======  =====
Point       Unit gm/T  Reading  weak  nf            S11      Gm      Phase   Gain
            uS/K       uS/K           dB            dB       mS      deg     dB
==========  =========  =======  ====  ============  =======  ======  ======  =====
limit                                 4.5 max       -10 max  30 min  25 max  2 max
tt_1v9_m40  14.91      14.93    0     3.174         -12.80   66.67   15.75   0.907
ff_cold     17.23      14.62    0     3.310         -11.49   70.13   13.24   0.104
ss_1v9_m40  12.61      14.41    0     3.243         -14.70   58.83   18.29   1.206
ff_1v7_m40  14.65      11.34    0     3.632         -12.16   57.81   13.50   0.459
tt_1v7_m40  12.10      11.01    0     3.646         -14.00   51.43   16.50   0.015
tt_1v9_27   10.49      10.98    0     4.125         -13.70   57.52   15.43   0.332
ss_1v9_27   9.07       10.87    0     4.228         -15.53   52.24   18.07   0.725
ff_1v9_27   11.95      10.59    0     4.257         -12.33   59.99   13.48   0.591
fs_1v8_27   9.94       9.91     0     4.417         -13.87   52.57   14.69   0.023
tt_1v9_55   9.24       9.86     0     4.520 missed  -13.91   54.34   15.34   0.098
ss_cold     9.48       9.84     0     4.002         -16.24   40.41   19.21   0.296
ss_1v9_55   8.05       9.83     0     4.630 missed  -15.37   49.81   17.98   0.532
tt          9.74       9.74     0     4.341         -14.06   52.57   15.65   0.063
ff_1v9_55   10.47      9.45     0     4.646 missed  -12.47   55.96   12.90   0.767
sf_1v8_27   9.31       9.30     0     4.406         -14.28   50.30   16.51   0.155
tt_1v8_40   9.20       9.28     0     4.527 missed  -14.18   51.34   15.58   0.033
ss_1v9_85   7.14       8.90     0     5.056 missed  -15.01   47.33   17.87   0.321
tt_1v9_85   8.14       8.87     0     4.943 missed  -13.81   51.18   15.26   0.160
ff_1v9_85   9.18       8.46     0     5.069 missed  -12.49   52.12   12.52   0.994
tt_1v7_27   8.89       8.45     0     4.634 missed  -14.48   46.77   15.78   0.324
ff_1v7_27   10.44      8.41     0     4.637 missed  -12.84   50.95   13.56   1.046
ss_1v7_27   7.34       7.97     0     4.965 missed  -15.45   39.53   18.55   0.300
tt_1v7_55   7.93       7.68     0     5.038 missed  -14.30   44.86   15.58   0.493
ff_1v7_55   9.23       7.57     1     5.047 missed  -12.82   47.89   12.80   1.176
ss_1v7_55   6.64       7.35     1     5.357 missed  -15.04   38.68   18.33   0.366
tt_1v7_85   7.06       6.98     1     5.473 missed  -14.01   42.80   15.40   0.696
ff_1v7_85   8.15       6.82     1     5.499 missed  -12.72   44.91   12.29   1.368
ss_hot      5.99       6.76     1     5.774 missed  -14.54   37.58   18.12   0.468
==========  =========  =======  ====  ============  =======  ======  ======  =====

lnta_rx_hr untrimmed, imbalance of the nominal circuit (no mismatch sample):

==========  =========  =======  ====  ============  =======  ======  ======  =====
Point       Unit gm/T  Reading  weak  nf            S11      Gm      Phase   Gain
            uS/K       uS/K           dB            dB       mS      deg     dB
==========  =========  =======  ====  ============  =======  ======  ======  =====
limit                                 4.5 max       -10 max  30 min  25 max  2 max
tt_1v9_m40  14.91      14.93    0     2.611         -12.79   66.31   15.45   0.980
ff_cold     17.23      14.62    0     2.715         -11.48   69.68   13.15   0.198
ss_1v9_m40  12.61      14.41    0     2.694         -14.69   58.49   17.93   1.280
ff_1v7_m40  14.65      11.34    0     3.079         -12.15   57.40   13.54   0.356
tt_1v7_m40  12.10      11.01    0     3.130         -13.99   51.07   16.37   0.111
tt_1v9_27   10.49      10.98    0     3.492         -13.69   57.15   15.29   0.420
ss_1v9_27   9.07       10.87    0     3.558         -15.52   51.89   17.84   0.814
ff_1v9_27   11.95      10.59    0     3.628         -12.32   59.56   13.53   0.483
fs_1v8_27   9.94       9.91     0     3.766         -13.87   52.19   14.72   0.120
tt_1v9_55   9.24       9.86     0     3.846         -13.90   53.97   15.25   0.191
ss_cold     9.48       9.84     0     3.499         -16.25   40.06   19.14   0.178
ss_1v9_55   8.05       9.83     0     3.898         -15.36   49.46   17.80   0.626
tt          9.74       9.74     0     3.731         -14.05   52.21   15.57   0.158
ff_1v9_55   10.47      9.45     0     4.005         -12.47   55.54   13.05   0.657
sf_1v8_27   9.31       9.30     0     3.814         -14.27   49.95   16.37   0.058
tt_1v8_40   9.20       9.28     0     3.900         -14.17   50.98   15.52   0.064
ss_1v9_85   7.14       8.90     0     4.251         -15.01   46.98   17.75   0.421
tt_1v9_85   8.14       8.87     0     4.218         -13.80   50.81   15.24   0.061
ff_1v9_85   9.18       8.46     0     4.409         -12.48   51.72   12.76   0.881
tt_1v7_27   8.89       8.45     0     4.056         -14.47   46.41   15.79   0.219
ff_1v7_27   10.44      8.41     0     4.062         -12.83   50.56   13.71   0.932
ss_1v7_27   7.34       7.97     0     4.334         -15.46   39.17   18.57   0.179
tt_1v7_55   7.93       7.68     0     4.421         -14.30   44.50   15.65   0.383
ff_1v7_55   9.23       7.57     1     4.468         -12.82   47.51   13.06   1.061
ss_1v7_55   6.64       7.35     1     4.661 missed  -15.06   38.31   18.40   0.242
tt_1v7_85   7.06       6.98     1     4.803 missed  -14.02   42.44   15.53   0.582
ff_1v7_85   8.15       6.82     1     4.908 missed  -12.72   44.54   12.66   1.251
ss_hot      5.99       6.76     1     5.002 missed  -14.56   37.21   18.23   0.341
==========  =========  =======  ====  ============  =======  ======  ======  =====

Every miss on either receiver is the noise row. On lnta_rx it misses at 16
points: every point from 55 C up, tt at 40 C, and the three points at 1.7 V
and 27 C. The sensor is weak at the five of them with the lowest readings. On
lnta_rx_hr it misses at four points, all at 1.7 V and 55 C or above, and the
sensor is weak at each of them and at ff, 1.7 V, 55 C, which meets with
0.03 dB to spare. The design notes (section PVT trim) discuss what this
means for the threshold.

Gain control logic
~~~~~~~~~~~~~~~~~~

gain_control (rtl/gain_control.sv) is synthesisable SystemVerilog on the
node's 26 MHz reference clock. It decodes gain_code when load is high at a
rising edge of clk and registers both enables on that edge, so the segments
switch together. rst_n asserts reset at once and is released on a clock edge
through a two-stage synchroniser, and reset selects full gain.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - clk
     - input
     - 1
     - control clock, 26 MHz (38.46 ns)
   * - rst_n
     - input
     - 1
     - reset, active low, asserted asynchronously, released synchronously
   * - gain_code
     - input
     - 2
     - 0 full gain, 1 -2.5 dB, 2 -6 dB, 3 reserved (full gain)
   * - load
     - input
     - 1
     - synchronous to clk; takes gain_code at the next rising edge
   * - seg_en
     - output
     - 2
     - registered enables, seg_en[0] to seg_en_0 and seg_en[1] to seg_en_1

.. list-table::
   :header-rows: 1

   * - Register
     - Width
     - Reset value
     - Description
   * - reset_sync
     - 2
     - 00
     - reset synchroniser, cleared by rst_n at once, shifts in ones on clk
   * - seg_en
     - 2
     - 11
     - held at 11 while the synchroniser's output is low, loads the decoded
       gain_code when load is high

The gain_logic testbench (tb/gain_control_tb.sv) drives every code from every
other code, code changes without load, back-to-back loads, resets between
edges and the reserved code. At every check it compares the enables with
the code's and the behavioural model's Gm for those enables with the code's
nominal step, within 0.1 dB. The model's Gm for each enable pattern comes from
an .ac of the Verilog-A model in ngspice in the same run. The reset test
(tb/gain_control_reset_tb.sv) starts with clock, reset and inputs unknown and
counts every unknown enable once reset has been asserted.

``flow/gain_control/run`` takes the block through the stock OpenROAD flow on
sky130hd, repaired and reported at the slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) corners, each judged alone, with a 5% derate on every
delay.

.. list-table:: gain_control after the stock flow, gain_flow, the clean-clone CI run of commit 7af4fff (2026-12-21), 5% derate, each corner reported alone after extraction
   :header-rows: 1

   * - Figure
     - Slow (ss, 100 C, 1.60 V)
     - Fast (ff, -40 C, 1.95 V)
   * - Setup slack, clk paths (seg_en to its output port)
     - 28.25 ns
     - 29.89 ns
   * - Hold slack, clk paths (weak's synchroniser)
     - 0.679 ns
     - 0.206 ns
   * - Recovery slack (reset synchroniser to the sense window)
     - 37.49 ns
     - 38.11 ns
   * - Removal slack (reset synchroniser to the window's counter)
     - 0.174 ns
     - 0.108 ns

The clock period is 38.46 ns. gain_flow counts 56 cells in 699 um2 of cell
area for the routed block, with no routing, DRC or antenna violation. The
fast corner's removal slack sits near the 0.1 ns hold margin that the flow
repairs to.

Power
~~~~~

The power is the mean power from vdd over whole LO periods at the end of
rx_tran, with the 20 uA reference counted and the LO drivers excluded. The
specification holds it at tt only. The other corners are given for the supply
design, and the fast cold corner draws the most.

.. include:: datasheet_figures.rst
   :start-after: .. <power>
   :end-before: .. </power>

Unit inverter
~~~~~~~~~~~~~

The unit testbench reads one Am unit inside lnta_core at its self-biased trip
point through the devices' own operating-point values, so it runs on the
schematic.

.. include:: datasheet_figures.rst
   :start-after: .. <unit>
   :end-before: .. </unit>

Behavioural model
~~~~~~~~~~~~~~~~~

The model is Verilog-A for OpenVAF (model/lnta.va, mixer.va and tia.va),
with continuous-time constructs only. Each block's parameters are fitted by
the command bench ``model`` from block runs at the same corner on the
extracted core of the same run:

- LNTA (Am, the banks, Rf, C_lag, with the input couplers): input
  admittance at the pin (Rin, C_rf), the current of each output per volt at
  the pin with the antenna coupler's high-pass and one pole a side, the
  output admittance of each side, and a cubic of the pin voltage. The fit
  holds the core outputs at RF through ideal DC blocks into zero-volt
  sources, and the cubic comes from one tone at 960 MHz swept in level.
- Mixer, with its I switches held on: on-resistance, input shunt, and a
  cubic of its input current, fitted as the extra compression when the LNTA
  drives the held-on mixer rather than a short.
- TIA: R_F with an effective C_F pole fitted to the transimpedance's
  magnitude up to 1.5 MHz, the input resistance and C_sh of each input, and
  a cubic of the differential output from two current tones at 1.0 and
  1.2 MHz swept in level.

The assembled model (LNTA, the kit's output couplers, held-on mixer, TIA
input) is compared at 960 MHz with a held-on ``.ac`` of the whole receiver,
which none of the fits used. That difference is gm_error_db. For the
in-band test, the whole RF path at 960 MHz enters as one gain, the assembled
model's own, and each TIA model is fed 0.45 of it with Q in quadrature, as a
25% mixer gives one channel. Two tones at LO + 1.0 and LO + 1.2 MHz run as
their baseband equivalent. iip3_dbm is the worse side at -30 dBm a tone,
referred to the available power at rf_in, and the conversion gain is taken
at -40 dBm. ``make model_check`` holds the model's conversion gain within
0.5 dB of rx_tran's at every corner of the sign-off run. The model does not
commutate its mixer. The unit of each parameter below follows its name, and
every figure of this table comes from the model.

.. include:: datasheet_figures.rst
   :start-after: .. <model>
   :end-before: .. </model>

.. image:: twotone.png
   :alt: Two-tone output and IM3 against input power at tt, model and transistors

The transistors' two-tone runs (``make twotone_transistors CORNER=...``
and ``make twotone_hr CORNER=...``, extracted core with the schematic
mixer, TIAs and bias, LO running, 7 us a level on lnta_rx and 6.3 us on
lnta_rx_hr) are records beside the model's figure at the same corner. The
transistors' figure is the worse side at the worst level in the third-order
region, and the model's the worse side at -30 dBm:

==========  ========  ==============  ===========  ==========
Variant     Corner    Levels, dBm     Transistors  Model
==========  ========  ==============  ===========  ==========
lnta_rx     tt        -35, -32.5,     -5.9         -5.04
                      -30
lnta_rx     ss_cold   -35, -32.5,     -8.8         -4.92
                      -30
lnta_rx     ss_hot    -35, -30        -7.7         -5.96
lnta_rx     ff_cold   -32.5, -30      -3.6         -2.98
lnta_rx_hr  tt        -35, -30        -10.1        -5.50
lnta_rx_hr  ss_cold   -35, -30        -11.3        -4.21
lnta_rx_hr  ss_hot    -35, -30        -12.3        -8.21
lnta_rx_hr  ff_cold   -35, -30        refused      -0.67
==========  ========  ==============  ===========  ==========

Figures in dBm. The model's figures come from the model bench of the
clean-clone CI run of e2d6114, where the TIA cubics are fitted through a
res_high_po strip for the running mixer's switched-capacitor resistance.
lnta_rx's transistors at tt and every lnta_rx_hr row come from ``make
twotone`` and ``make twotone_hr`` on the circuits of e2d6114, and lnta_rx's
other three corners from the circuits of fe9c0af, whose lnta_rx is the same.
At ff_cold the -35 dBm products of lnta_rx sit near a null, so the record
takes -32.5 and -30 dBm, and lnta_rx's ss_hot figure takes -35 and -30 dBm,
because the -40 dBm products sat 2.8 dB off the cube law. On lnta_rx_hr at
ff_cold the products rise 2.2 dB/dB from -35 to -30 dBm, so the post
refuses the pair (-9.2 dBm at -35 dBm, the worse side). On lnta_rx the model
lands within 1.5 dB of the transistors at tt and ff_cold, and reads 1.7 dB
high at ss_hot and 3.9 dB at ss_cold. On lnta_rx_hr it reads 4.6 to 7.1 dB
high, because the running mixer's own effect on the path TIAs is not in its
fit, so the IIP3 row, judged on the model as the specification asks, reads
optimistic by that much. lnta_rx's transistors meet -10 dBm at every
corner. lnta_rx_hr's miss it at tt, ss_cold and ss_hot (*Design notes*,
section Linearity records), which signoff/pending lists. The in-band 1 dB
compression is -15.4 dBm at the input at ff_cold, the corner with the
largest gain, with each TIA output 0.07 V from vss at that point, and
-17.2 dBm at ss_hot, 0.08 V from vss (``make compression CORNER=...``,
extracted core). The picture above is the run of ``make twotone`` at tt on
the circuits of e2d6114.

Supply network and wire resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off extraction counts capacitance only, so the rows above see no
wire or contact resistance. The ir_drop testbench of signoff/lnta_core.toml
extracts the built core again with Magic's extresist, in the style of the
corner's resistor corner, solves the core's operating point alone from ideal
supplies at both vdd and both vss pins, and runs core_ac on the
resistance-extracted core. Its drop is taken from the pins to the top of
each source stripe's contact stack, the metal2 rail node at the stripe's
via1, because the extraction merges the stripe's via1, metal1, mcon, li and
licon into one resistor. Gm loses more to the units' own source contacts
(585 ohm a licon cut on p+, 185 ohm on n+) than to the wires, and the
testbench prints that part apart, with the contact stacks shorted. Its two
rows, a drop of at most 10 mV and Gm of at least 30 mS, are the project's
own.

.. include:: datasheet_figures.rst
   :start-after: .. <supply>
   :end-before: .. </supply>

Every rail, strap, spine and via array carries its current at ff_cold with
at least 20% to spare against the kit's limits (the sky130_fd_sc_hd
technology LEF, Tj 90 C). The table of each segment is in *Design notes*,
section Drawn core.

With 1 nH and 0.1 ohm in series with each of vdd and vss (``make
supply_leads``, held-on receiver on the extracted core), Gm moves by at most
0.021 dB and the phase balance by 0.043 degrees at tt and ss_hot, so the core
has no decoupling of its own. The balanced outputs return their current
through the TIAs, and what the leads carry is mostly the RF input's current.

What no simulation here holds
-----------------------------

These are hand estimates. ``make datasheet`` works them out from the figures
of the run, so their numbers follow the run that the tables name.

Gate resistance of the unit devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's MOS models have rgatemod = 0, so no simulation holds the gate
resistance's noise. Its resistance comes from the ir_drop testbench (see
`Supply network and wire resistance`_), from each gate pin to every gate of
one polarity. Magic's extraction lumps the channel poly of each finger at the
finger's middle, Rsh W/(4 L) for a finger contacted at both ends, where the
distributed gate acts as Rsh W/(12 L), so the estimate takes the difference
off (48.2 ohm/sq, the kit's typical poly). The bank's figure is
(R_n + R_p)/4, the nfet and pfet gates of one bank at equal gm. The gmn bank
is within the plan's 1 ohm at tt and ff_cold and reads 1.25 ohm at the slow
corners. The gmp bank is not within it, because its four units have only 16
fingers of each kind, and neither is Am, mostly through its units' own
contacts, but both add little noise, for the reasons below.

A gate resistance Rg adds its thermal noise at the bank's gate, where the
matched input puts the source noise at half its EMF. A bank that carries a
part s of i_d per volt at its gate then adds a noise factor of
(T/290 K) x (2 s)^2 x Rg/Rs, with s = gmn/(gmn + abs(Av) gmp) for the gmn
bank and gmp/(gmn + abs(Av) gmp) for the gmp bank (unit counts, abs(Av) taken
as 4.9). Am's gate noise is a current at am_out, as its channel noise is, so
it cancels with it and adds Am's residual share times Rg gm_Am (channel noise
taken as 4kT gm).

These factors are added to F_rf (nf_rf_db), the held-on RF path that they
correct, and the table also gives the whole estimate with them, which no row
judges. The gate noise that the mixer folds from the LO's harmonics is left
out.

.. include:: datasheet_figures.rst
   :start-after: .. <gate-resistance>
   :end-before: .. </gate-resistance>

Self-bias drift under a long blocker
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each bank gate follows its own output through Rbn or Rbp (65 and 320 kohm at
tt, from their drawn size) with a time constant of 0.5 us or more against its coupler, longer than
rf_blocker's 40 ns. Under a blocker that lasts, the gate settles where the
mean n and p currents of the bank agree. A square law rectifies k a^2/4 in
each device for a gate swing a, and the two devices rectify the same only if
their curvatures k_n and k_p agree. With d = (k_n - k_p)/(k_n + k_p) and the
effective overdrive V_ov = 2I/gm of each device, the gate moves by
d a^2/(4 V_ov) and the bank's gm changes by -d^2 a^2/(4 V_ov^2), a loss
whichever way the gate moves.

We take d = 0.5, because the nfet at L 0.15 um is velocity saturated while the
pfet at L 0.35 um is closer to a square law, and the unit's gm and current
from ``make unit_table``. A -20 dBm blocker puts 31.6 mV peak on gate_n and
abs(Av) times that on gate_p, so the gmp gates carry almost all of the drift.
The square law holds while a stays well below V_ov, which the gmp gates at
ss_cold approach, so that corner is the least certain.

.. include:: datasheet_figures.rst
   :start-after: .. <self-bias>
   :end-before: .. </self-bias>

The clocked blocker record (*Design notes*, section Clocked blocker at 100 MHz
offset, ``make clocked_blocker`` on the extracted core with merged fingers)
holds the blocker for 1.6 us and measures over the last 1 us, so it includes
part of this drift. It reads a drop of 0.34 dB at tt and 0.51 dB at ss_hot
with the present TIA.

Harmonic-recombination receiver
--------------------------------

``lnta_rx_hr`` (spice/lnta_rx_hr.spice) is the second receiver. It keeps
lnta_core, its couplers and its gain-step pins, and replaces the four-phase
mixer and the two TIAs with an eight-phase 12.5% mixer (mixer_oct), four path
TIAs (tia_hr) and a passive recombiner (hr_comb). A 25% mixer converts tones
and noise at 3 and 5 times the LO at -9.5 and -14 dB against the wanted
signal. Path k of mixer_oct commutates with lo_0's pattern delayed by k/8 of
the period, and hr_comb forms

- I = sqrt2 v0 + v45 - v135
- Q = sqrt2 v90 + v45 + v135

from the path outputs v_k, which cancels the 3rd and 5th harmonics of the
effective LO and leaves the 7th and 9th. lnta_rx stays the lower-power
receiver.

The mixer's 16 switches are mixer_quad's (nfet_01v8, 120/0.15 um in 24
fingers), two on each phase. During lo_(45k) path k takes mix_p on its p
input and mix_n on its n input, and during lo_(45k + 180) the other way round.
A switch carries the whole RF current while it is on in either mixer, so the
LNTA sees the same load in both receivers and one C_lag serves both.

Each tia_hr is the TIA of lnta_rx with R_F of 1655 ohm (29/13 of 742 ohm),
C_F of 13 MIM units (23.8 pF, the same 4.1 MHz pole) and C_sh scaled with it,
on its own OTA (tia_ota_hr) at half tia_ota's first-stage current, so that
four TIAs fit the power row. A 12.5% path takes (2/pi) sin(pi/8) = 0.244 of
the RF current against 0.45 in the four-phase mixer, and the recombiner
passes 2.83/(2 + sqrt2) = 0.83 of a path's output, so this R_F keeps the
conversion gain near lnta_rx's. The OTA's compensation capacitors join the
two halves of its first stage rather than running to the outputs, so they act
in differential mode only. Its class-AB output stage follows the first
stage's common mode, and capacitors to the outputs made a positive
common-mode loop that rang after every start and did not settle at ff_cold.
Two MIM units (3.75 pF) across each first-stage CM resistor R1 put a zero
near 5 MHz into the first stage's own CM loop, which had 24 degrees of
margin and rang after both starts, and a longer RZ (2/22 um) restores the
differential loop's gain at 2 MHz that they cost. With the four CM loops
broken at once and driven in the patterns that hr_comb couples, the worst
margin is 72.7 degrees (ss_cold, clean-clone CI run of e2d6114, extracted
core), and in the runs of *Design notes* (section Path TIAs) no output
common mode swings more than 5 mV across its final value later than
0.28 us after either start. Rows of the project's own now judge both: the
first-stage CM loop of each path OTA, broken at its probe Vcmx_probe, must
keep 45 degrees (65.2 degrees at worst, ff_cold), and the output common
modes must stay within 5 mV of their final values from 0.5 us after the
release of either start (0.39 us at worst, the preset start at ss_hot),
both from ``signoff sim signoff/rx_hr.toml`` at each corner on the extracted
core.
bias_mirror_hr gives each TIA its own 40 uA tail reference, which the OTA's
tail mirror copies at L 2 so that the four tails match, and keeps
bias_mirror's vcm divider.

hr_comb has conductances of equal res_high_po units (2/60 um, 9.94 kohm at
tt) into each output node: 17 units for the sqrt2 weight and 12 for a unit
weight, and a crossed pair for each minus sign. Each output node therefore
sees 41 units in parallel, and the output resistance of bb_ip, bb_in, bb_qp
and bb_qn is 242 ohm at tt. It scales with the kit's res_high_po sheet
resistance over the corners. A dummy branch of 7 + 7 units across the outputs
of paths 0 and 90 loads them as the two unit branches load paths 45 and 135,
so every TIA sees the same load and its closed-loop output resistance stays
out of the weights.

Pins of lnta_rx_hr
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Direction
     - Voltage range
     - Notes
   * - rf_in
     - RF
     - input
     - as lnta_rx
     - 50 ohm, 450 to 960 MHz, through the on-chip 30 pF C_in
   * - lo_0, lo_45, lo_90, lo_135, lo_180, lo_225, lo_270, lo_315
     - clock
     - input
     - 0 V to vlo, with vlo = vdd in every testbench
     - 12.5% LO phases; lo_m is lo_0 delayed by m/360 of the LO period; two
       switch gates a phase, as in lnta_rx
   * - bb_ip, bb_in, bb_qp, bb_qn
     - analog
     - output
     - common mode VDD/3
     - I and Q from hr_comb, 242 ohm each at tt; a tone above the LO gives Q
       leading I by 90 degrees
   * - seg_en_0, seg_en_1
     - digital
     - input
     - as lnta_rx
     - gain segment enables of lnta_core
   * - ibias
     - bias
     - input
     - as lnta_rx
     - 20 uA into the pin
   * - vdd, vss
     - supply
     - power
     - 1.7 to 1.9 V, 0 V
     - LNTA, four TIAs and bias

Figures of lnta_rx_hr
~~~~~~~~~~~~~~~~~~~~~

The tables come from the sign-off run of signoff/rx_hr.toml, with the
extracted core and the eight-phase mixer, the path TIAs, the recombiner and
the bias mirror as schematics. The held-on testbenches hold lo_0 at vlo and
the other seven phases at 0 V, so path 0's switches join the mixer to its TIA
and the other three TIAs see only their off switches.

.. include:: datasheet_figures_hr.rst
   :start-after: .. <hr_rows>
   :end-before: .. </hr_rows>

.. include:: datasheet_figures_hr.rst
   :start-after: .. <hr_rf>
   :end-before: .. </hr_rf>

Noise is estimated as for lnta_rx, as F = F_rf + F_fold + F_bb. F_fold takes
the held-on noise at 7 and 9 LO weighted 1/49 and 1/81, and the noise at 3
and 5 LO scaled by the rejection that the same testbench measures. F_bb
counts the four TIAs and hr_comb's resistors at the I output, with the noise
gain of the running eight-phase mixer.

.. include:: datasheet_figures_hr.rst
   :start-after: .. <hr_noise>
   :end-before: .. </hr_noise>

.. include:: datasheet_figures_hr.rst
   :start-after: .. <hr_loops>
   :end-before: .. </hr_loops>

The ramp start carries, besides the wanted tone at LO + 1 MHz (-50 dBm), a
tone at 3 LO - 2 MHz and one at 5 LO + 3 MHz (-40 dBm each), which land in
the wanted sideband at 2 and 3 MHz, and two calibration tones at LO - 2 and
LO - 3 MHz (-50 dBm), which land in the image sideband and give the running
receiver's own baseband transfer at 2 and 3 MHz. hr3_db and hr5_db are the
wanted tone's conversion over each residue's, each normalised by the transfer
at its own frequency and by the tone's current into the mixer, so the LNTA's
roll-off at 3 and 5 LO stays out of them. The floor and the calibration
tones' leak are counted against the residues, so those two figures read low
rather than high. hr3_pin_db and hr5_pin_db refer the same tones to the RF
pin instead.

.. include:: datasheet_figures_hr.rst
   :start-after: .. <hr_tones>
   :end-before: .. </hr_tones>

.. include:: datasheet_figures_hr.rst
   :start-after: .. <hr_starts>
   :end-before: .. </hr_starts>

The weights testbench (hr_weights) drives each path input of the four TIAs
and hr_comb in turn through 500 ohm and takes each path's gain into I and Q
at 100 kHz and 1 MHz. A gain error is a share's gain against the mean of the
six nonzero shares, and HR3 and HR5 follow from the gains with the ideal
eight-phase commutation. The nominal figures are the same at every corner,
because the loads are equal and only the 17 : 12 ratio is left.

.. include:: datasheet_figures_hr.rst
   :start-after: .. <hr_weights>
   :end-before: .. </hr_weights>

.. include:: datasheet_figures_hr.rst
   :start-after: .. <hr_samples>
   :end-before: .. </hr_samples>

.. include:: datasheet_figures_hr.rst
   :start-after: .. <hr_power>
   :end-before: .. </hr_power>

.. include:: datasheet_figures_hr.rst
   :start-after: .. <hr_model>
   :end-before: .. </hr_model>

A -30 dBm blocker at 3 LO + 1 MHz lands at -1 MHz in both receivers, on the
channel of a wanted tone at LO - 1 MHz. ``make hr_blocker`` runs both
receivers at tt and ss_hot with the wanted tone at -50 dBm, with and without
the blocker, and gives what the blocker puts on that channel against the
wanted tone (*Design notes*, section Second top level). The figures below
are from ``make hr_blocker``'s runs on the extracted core, lnta_rx's on
56e2a20 and lnta_rx_hr's on 5bc00a4, which has the same circuits.

=============================  ===========  ===========  ===========  ===========
Receiver and corner            lnta_rx tt   lnta_rx      lnta_rx_hr   lnta_rx_hr
                                            ss_hot       tt           ss_hot
=============================  ===========  ===========  ===========  ===========
Blocker over wanted, dB        +8.3         +6.8         -39.5        -41.9
Rejection at the RF pin, dB    11.7         13.0         59.4         61.6
=============================  ===========  ===========  ===========  ===========
