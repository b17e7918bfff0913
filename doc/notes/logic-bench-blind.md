# logic: the bench could not see three slips

**Seen.** With the bench of dbc7a1e, a lock tolerance widened four times, the fine count removed
from lock, and the redundant neighbour decision ignored each gave `failures = 0`. A shift word of
21 bits or fewer was accepted without a failure either.

**Cause.** Every case where lock must not rise had vctrl outside the window, so vwin alone kept
lock low and the count never decided. The five cold starts all landed on the right band, or the
window check after the close stepped them there 1.3 µs later without a check seeing the step. The
20-bit word was rejected by its lock field, not by its length.

**Fix.** Three cases: an open loop with vctrl fixed inside the window at 250 MHz's lock voltage
while the reference runs at 250.5 MHz (about 2 counts in 1024, so lock must never rise); no band
step after the close in every cold start and in 41 cold starts from 245 to 255 MHz; and a 20-bit
word whose fields decode as valid. On scratch copies of 77444f2 each slip failed the bench
(doc/logic.md, Bench).
