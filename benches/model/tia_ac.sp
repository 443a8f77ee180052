* model block: one TIA with its bias, driven by a differential current
.include header.spice
.include cells.spice
.include spice/tia.spice

vdd vdd 0 {vdd}
* the TIAs' trim, held low; --at trim=1 runs them trimmed
.param trim=0
vtrim trim 0 {trim*vdd}
iref vdd ibias 20u
* the Q TIA's mirror output sinks its current from vdd
xbias ibias ib vdd ib_s vcm vdd 0 bias_mirror

iin_p 0 inp dc 0 ac 0.5
iin_n 0 inn dc 0 ac 0.5 180
xtia inp inn outp outn vcm ib trim vdd 0 tia
cload_p outp 0 2p
cload_n outn 0 2p

.control
save v(inp) v(inn) v(outp) v(outn)
set wr_singlescale
set wr_vecnames
ac dec 20 10e3 20e6
wrdata tia_transimpedance.txt v(inp) v(inn) v(outp) v(outn)
ac lin 1 960e6 960e6
wrdata tia_carrier.txt v(inp) v(inn) v(outp) v(outn)
.endc
.end
