* gain_logic: Gm of the LNTA model at 960 MHz for each pattern of segment enables
.include header.spice

vrf rf 0 dc 0 ac 1
ven_off off 0 0
ven_on on 0 {vdd}

* one model a pattern {seg_en_1, seg_en_0}, its outputs into short circuits
nlnta_00 rf p_00 n_00 off off lnta_default
nlnta_01 rf p_01 n_01 on off lnta_default
nlnta_10 rf p_10 n_10 off on lnta_default
nlnta_11 rf p_11 n_11 on on lnta_default
vp_00 p_00 0 0
vn_00 n_00 0 0
vp_01 p_01 0 0
vn_01 n_01 0 0
vp_10 p_10 0 0
vn_10 n_10 0 0
vp_11 p_11 0 0
vn_11 n_11 0 0
.model lnta_default lnta

.control
ac lin 1 960e6 960e6
let gm_00 = 1000*mag((i(vp_00) - i(vn_00))/2)
let gm_01 = 1000*mag((i(vp_01) - i(vn_01))/2)
let gm_10 = 1000*mag((i(vp_10) - i(vn_10))/2)
let gm_11 = 1000*mag((i(vp_11) - i(vn_11))/2)
echo "gm_00_ms = $&gm_00"
echo "gm_01_ms = $&gm_01"
echo "gm_10_ms = $&gm_10"
echo "gm_11_ms = $&gm_11"
.endc
.end
