* unit: one Am unit at its self-biased trip point, for the table of the unit over the corners
.include benches/common/gain_enables.spice

vdd vdd 0 {vdd}
xenables seg_en_0 seg_en_1 vdd 0 gain_enables
xcore rf rf am_out gate_n gate_n gate_p gate_p out_n out_p seg_en_0 seg_en_1 vdd 0 vcore lnta_core
xfeed core_trim vdd vcore 0 core_feed
* core_feed's trim from sensed_trim, held low unless a run sets it
xtrim core_trim vdd 0 trim_level

.control
op
let n = @m.xcore.xam1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let p = @m.xcore.xam1.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]
let unit_gm_ms = (n + p)*1000
let unit_ma = @m.xcore.xam1.xm1.msky130_fd_pr__nfet_01v8_lvt[id]*1000
let unit_cin_ff = (@m.xcore.xam1.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xcore.xam1.xm2.msky130_fd_pr__pfet_01v8_lvt[cgg])*1e15
let trip_v = v(rf)
echo "unit_gm_ms = $&unit_gm_ms"
echo "unit_ma = $&unit_ma"
echo "unit_cin_ff = $&unit_cin_ff"
echo "trip_v = $&trip_v"
.endc
.end
