# ochre-canceller

A wideband, inductorless, noise-cancelling low-noise transconductance amplifier
(LNTA) with its current-mode quadrature downconverter, for the NB-IoT receiver
of a SKY130 sensor-node chip. It takes 450 to 960 MHz from a 50 ohm antenna
with no SAW filter, runs from 1.7 to 1.9 V over -40 to 85 C, and hands I and Q
voltages to the baseband at a common mode of VDD/3.

A shunt-feedback CMOS inverter (Am, with its feedback resistor Rf) matches the
antenna. A gmn inverter bank senses the RF node and a gmp bank senses Am's
output. Am's own noise reaches both banks with the same sign, so it leaves
them as common mode and cancels in the differential output current, while the
signal adds. The balanced current goes through AC couplers into a 25% passive
mixer of nfet_01v8 switches, and two TIAs turn the I and Q currents into
voltages. Voltage gain appears only at baseband, after the TIA input
capacitors have shunted the blockers away. All three inverters are built from
one unit inverter, so the cancellation and balance ratios are unit counts.

```
rf_in -|C_in|- rf --+-- Am (10 units, Rf) -- am_out -|C_gp|- gate_p - gmp bank - out_p -|C_op|- mix_p --+
                    |                                                                                   | mixer_quad --> I --> tia --> bb_ip, bb_in
                    +-|C_gn|- gate_n - gmn bank ------------------------------------ out_n -|C_on|- mix_n --+            --> Q --> tia --> bb_qp, bb_qn
                                                                               lo_0, lo_90, lo_180, lo_270
ibias (20 uA) --> bias_mirror --> TIA tail references, vcm = VDD/3
```

## Results

RESULTS_TABLE

## Using it

The receiver is the SPICE subcircuit `lnta_rx` in `spice/lnta_rx.spice`.

| Pin | Direction | Description |
|---|---|---|
| rf_in | input | antenna, 50 ohm, 450 to 960 MHz, AC coupled on chip |
| lo_0, lo_90, lo_180, lo_270 | input | 25% LO phases from 0 V to the LO driver supply; lo_k is lo_0 delayed by k/360 of the LO period |
| bb_ip, bb_in, bb_qp, bb_qn | output | baseband I and Q at a common mode of VDD/3, each loaded by 2 pF in the testbenches |
| ibias | input | 20 uA into the pin |
| vdd, vss | supply | 1.7 to 1.9 V |

A tone above the LO gives a Q output that leads I by 90 degrees. The leaf
cells are xschem schematics in `xschem/`, the two levels above them are
hand-written SPICE in `spice/`, and the testbenches are plain ngspice decks in
`benches/`. The figures that ngspice's own measures can't give are computed by
the Python package in `python/receiver_measure`, which has its own tests.

## Running it

The project needs the tools of the machine image: xschem, ngspice, the sky130A
PDK under `PDK_ROOT`, Python 3 with pip, and `signoff`, the project's
sign-off tool. `signoff` runs every testbench at every corner of the
specification and judges each figure against its limit. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure
is on the list in `signoff/pending`.

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make deps rx_tran` | the whole-circuit transient at typical, the receiver's main job |
| `make deps check` | netlists from source, the measurement tests, and `signoff run` on every configuration; `.ci/run` calls it |

While working, `make sim BENCH=rf_ac CORNER=ss_hot` runs one testbench at one
corner.

## Documents

- `doc/design_review.rst` keeps the plan's review findings and what covers each.
- `doc/design_notes.rst` keeps each design failure met, with its cause and fix.
