# logic: the lock pin rose long after the loop had settled

**Seen.** Logic bench with the RTL of dbc7a1e: after standby and a wake with recal clear, lock
rose 17.3 µs after stby fell, against the 3 µs that the relock needs. In the model's cold start on
00c9eef lock rose at 31.1–32.3 µs while the phase error was inside 10 ps from 14.3–15.8 µs
(doc/model.md).

**Cause.** Lock needs four fine windows of 256 clk_q cycles in a row (16.4 µs), after every close
and every wake. The cold start also waited 64 cycles for the bias and 16 cycles before every
search window.

**Fix.**
- After a wake with recal clear, the band and vctrl were held, so one good fine window declares
  lock. On branch wt/logic at 77444f2 lock rose 4.6 µs after stby fell.
- BIAS_WAIT is 10 cycles (157 ns at 255 MHz) against the bias cell's 130 ns to 1% (doc/bias.md).
- BAND_SETTLE is 2 cycles (31 ns) between search windows, since the vco bench reads a settled
  frequency from 16 ns runs (doc/vco.md). The 16 cycles that preset needs to bring vctrl to vset
  are kept, as PRESET_SETTLE, where preset rises: at the start of a search and at a band step.

The cold start's lock at 250 MHz moved from 31.7 to 28.8 µs in the logic bench, and the loop
closed at 11.2 µs in place of 13.8 µs. The four windows after a close are kept, so the cold start's
lock pin stays well above the 15 µs stretch figure, which the model measures on the phase error.
