*ng_script
* The sensor's decision from an operating point of a second circuit, the
* file that sense_circuit names (the whole receiver with sense_en high), so
* that the deck's own circuit runs its analysis without the sensor's devices.
* The second circuit takes this run's own header, which sed copies out of
* run.sp, because ngspice takes > as its own redirection. The decision ends
* on the deck's circuit as sensed_trim, and trim and sense_compare_mv are
* printed for the post.
.control
shell sed -n -e wsense_op.cir -e /^.include.cells.spice/q run.sp
echo .include $sense_circuit >> sense_op.cir
echo .end >> sense_op.cir
source sense_op.cir
op
let sensed = v(weak) gt 0.5*v(vdd)
let sense_compare_mv = 1000*(v(xrx.xsense.out_high) - v(xrx.xsense.out_low))
echo "sense_compare_mv = $&sense_compare_mv"
echo "trim = $&sensed"
remcirc
setcirc 1
alterparam sensed_trim=$&sensed
reset
.endc
