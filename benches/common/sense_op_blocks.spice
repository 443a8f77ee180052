* sense_op.spice for decks that build lnta_rx from its blocks without the
* mixer. Their cells.spice lacks mixer_quad, so its schematic netlist, the
* file that signoff reads for it, is included here.
.include build/xschem/mixer_quad.spice
.include benches/common/sense_op.spice
