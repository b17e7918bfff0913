# outbuf: the /6 divider ran while /3 was selected

**Seen.** Hand deck from the outbuf bench's sel3 deck at ss, 8.16 GHz, wired as the first
top/fumarole.sp (cml_div2 #5 on vbn_cml at all times, div3's en straight from en_div3): the /3
output's rising edges at the pins alternated by 3.75 ps p-p, the figure of design review L7.
The same deck with cml_div2 #5's tails off read 1.57 ps.

**Cause.** cml_div2 #5 had no enable, so the /6 clock ran whenever div3 did, at half the /3 rate.
Its pattern repeats every two /3 periods, so it moves alternate edges of the selected output.
Likewise div3 ran in /2 mode whenever the logic left en_div3 high.

**Fix.** The /6 divider's vbn_cml comes through an outbuf_sw switch that opens only while
en_div3 and sel6 are high, with the tail bases pulled to gnd otherwise. div3's vbn_cml comes
through a wider one (m=4) that opens only while en_div3 is high and sel2 is low, so /2 mode turns
div3 off in transistors, whatever the logic does. Both are in the output path of
top/fumarole.sp, and the outbuf bench runs them as wired there.
