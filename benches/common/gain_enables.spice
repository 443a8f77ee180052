* Segment enables of the gain steps, decoded from gain_code as the gain logic
* decodes it (0 and 3 full gain, 1 -2.5 dB, 2 -6 dB), at the level of the
* supply given, so that they follow a supply ramp
.param gain_code=0
.subckt gain_enables seg_en_0 seg_en_1 vdd vss
eseg_en_0 seg_en_0 vss vdd vss {gain_code == 2 ? 0 : 1}
eseg_en_1 seg_en_1 vss vdd vss {gain_code == 1 || gain_code == 2 ? 0 : 1}
.ends gain_enables

* sense_en and the trim register's output as gain_control drives them. Each
* deck takes weak at an operating point with sense=1 into sensed_trim, then
* runs its analysis with sense=0. A deck whose own circuit has no sensor
* takes that operating point from a second circuit (sense_decision.spice).
.param sense=1
.param sensed_trim=0
.subckt sense_enable sense_en vdd vss
esense_en sense_en vss vdd vss {sense}
.ends sense_enable

.subckt trim_level trim vdd vss
etrim trim vss vdd vss {sensed_trim}
.ends trim_level
