# vwin: the hi output without its squaring inverters loses its hysteresis at ss

**Seen.** To save four MOS in the loop deck, hi was taken as NOR(hb, enb) straight from the
class-A stage, without the two inverters between hb and the NOR (commit e7133e6). The trip points
on a vctrl triangle (`make vwin-trip`, benches/vwin_trip.sp, each corner on that commit and on
dbc7a1e before it):

| corner | hi rises, before / after | hi falls, before / after | hi hysteresis, before / after |
|---|---|---|---|
| tt, 27 °C | 0.90954 / 0.90956 V | 0.90084 / 0.90156 V | 8.69 / 8.00 mV |
| ss, 125 °C | 0.90456 / 0.90426 V | 0.89520 / 0.90159 V | 9.36 / 2.67 mV |
| ff, −40 °C | 0.90984 / 0.90991 V | 0.90243 / 0.90264 V | 7.41 / 7.27 mV |
| ff, 125 °C | 0.90984 / 0.90981 V | 0.89628 / 0.89728 V | 13.56 / 12.53 mV |

The lo comparator and the supply current did not move (within 0.07 mV and 0.01 µA).

**Cause.** The hysteresis loop runs from hi through the slice switch XH1s, the pair and the
class-A stage back to hi. The two inverters carried most of its gain. With the NOR alone on the
slow hb, the loop gain falls below one near the trip point at ss, 125 °C, where hb moves slowest,
so hi releases almost where it trips (as in the first cut, doc/notes/vwin-hysteresis.md).

**Fix.** Reverted: the cell keeps both inverters. The deck stays as `make vwin-trip`.
