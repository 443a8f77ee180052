* Segment enables of the gain steps, decoded from gain_code as the gain logic
* decodes it (0 and 3 full gain, 1 -2.5 dB, 2 -6 dB), at the level of the
* supply given, so that they follow a supply ramp
.param gain_code=0
.subckt gain_enables seg_en_0 seg_en_1 vdd vss
eseg_en_0 seg_en_0 vss vdd vss {gain_code == 2 ? 0 : 1}
eseg_en_1 seg_en_1 vss vdd vss {gain_code == 1 || gain_code == 2 ? 0 : 1}
.ends gain_enables
