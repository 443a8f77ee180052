* Segment enables of the gain steps, decoded from gain_code as the gain logic
* decodes it (0 and 3 full gain, 1 -2.5 dB, 2 -6 dB), at the level of the
* supply given, so that they follow a supply ramp
.param gain_code=0
.subckt gain_enables seg_en_0 seg_en_1 vdd vss
eseg_en_0 seg_en_0 vss vdd vss {gain_code == 2 ? 0 : 1}
eseg_en_1 seg_en_1 vss vdd vss {gain_code == 1 || gain_code == 2 ? 0 : 1}
.ends gain_enables

* sense_en as gain_control drives it, at the level of the supply given. Each
* deck runs an operating point with sense=1, which gives the sensor's
* decision, and its analysis with sense=0.
.param sense=1
.subckt sense_enable sense_en vdd vss
esense_en sense_en vss vdd vss {sense}
.ends sense_enable
