* The second circuit from which a start takes the sensor's decision and its
* port behaviour: lnta_rx_hr held on without its sensor, and the sensor beside it
* on ammeters at its ib and vdd pins, with sense_en high, at the header's
* corner, supply and seed. iport_probe pushes a small current into the mirror
* output to read the sensor's port conductance. signoff lists in cells.spice
* only the blocks that the deck's own circuit instantiates, so the sensor's
* schematic netlist, the file that signoff reads for it, is included here.
.include build/xschem/gm_sense.spice
.include benches/hr/held_on_path.spice
xsense_en sense_en vdd 0 sense_enable
vport_ib ib_s sensor_ib 0
vport_vdd vdd sensor_vdd 0
xsense sense_en sensor_ib weak sensor_vdd 0 gm_sense
iport_probe 0 ib_s dc 0
rsense_source rf_in 0 50
