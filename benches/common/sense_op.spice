* The second circuit from which a deck takes the sensor's decision: the
* whole receiver held on with sense_en high, at the header's corner, supply
* and seed, and the antenna's 50 ohm. signoff lists in cells.spice only the
* blocks that the deck's own circuit instantiates, so the sensor's schematic
* netlist, the file that signoff reads for it, is included here.
.include build/xschem/gm_sense.spice
.include benches/common/held_on.spice
rsense_source rf_in 0 50
