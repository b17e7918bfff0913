# logic: a wake during the relock before standby powered the core down

**Seen.** Logic bench case "stby pulse of 5 µs during the step and relock before standby", with
the RTL of dbc7a1e: locked at 250 MHz, a drift set recal with hop_ok clear, stby rose for 5 µs
and the band stepped from 6 to 5. stby fell during the relock, yet en_vco and en_out fell once,
divrst rose once, and lock returned 30.6 µs after the wake.

**Cause.** The sequencer remembered the pending standby in before_sleep and, on reaching LOCKED
(or on a failed acquisition), went to DOWN_PUMP whether or not stby was still asked. The wake then
ran the whole power-up and four fine windows again.

**Fix.** LOCKED and the failed-acquisition branch go to DOWN_PUMP only while stby_req is high.
Otherwise before_sleep is cleared, and LOCKED declares lock. On branch wt/logic at 77444f2 the
same case kept the core on (no enable fell) and lock rose 13.0 µs after the wake, at the end of
the relock that the step started.
