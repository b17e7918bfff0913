# CI: the loop bench started 40 minutes late (fixed by shorter vco runs)

**Seen.** A `.ci/run` on a clean clone had the six vco runs, two model runs and then model, spur
and the rest running after 27 minutes, and no loop bench yet. It was stopped there: with the loop
bench's 80-105 minutes after that, and the faults check after it, the run would have passed
CI's 120 minutes.

**Cause.** signoff runs the benches that the rows need in the order of the rows, eight at a time,
and the specification's rows come first: band_low (the vco bench at three corners and two
temperatures), bandwidth (model), ref_spur (spur), then power and lock_freq (loop). The loop bench
is the thirteenth run, so it waits for five of the first twelve to end, and the vco runs took
about 40 minutes each with 16 ns table runs.

**Fix.** The vco bench's own table runs are 6 ns long, measured from 2.5 ns: read over 2.5-6 ns,
every code and vctrl point of a 16 ns run at ss and 125 C gives the same frequency within 7 ppm
and the same swing within 1.3 mV. The closed loop runs 0.505 us instead of 0.52 (the rows read
its last 0.5 us). The pump's planted fault is not a `[[fault]]` entry, since the faults check
reruns its row's bench at each corner after every other check.

**Still tight.** In the CI run of d647dd4 (clean clone, empty HOME, nothing else on the machine)
the vco runs ended about 15 minutes in and the loop bench started 16 minutes in; its runs 1 and 2
took 23 minutes and the closed loop started 39 minutes in. With the closed loop's 70-80 minutes
the whole run comes to about 110-120 minutes, at CI's limit. Shorter vco table runs (4.5 ns read
over 2 ns gives the same figures within 22 ppm and 3 mV at ss) would start the loop bench a few
minutes sooner, but need the frequency measure's least count of crossings lowered; shorter
open-loop runs 1 and 2 would save about 6 minutes. Neither has been run yet.

**Seen again, after the loop decks left KLU.** In the CI rehearsal of 0b0c4ed (eight slots) the
vco runs took 16-18 minutes each with their 4.5 ns table runs, the loop bench started 18.8
minutes in, and its closed run, started at once from the deck's stated start, took 109 minutes.
Every other bench had ended by 61 minutes, and the whole rehearsal took 129 minutes.
The closed run runs beside seven other simulations for its first 40 minutes, about 1.4 times
slower than alone.

**Fix.** `make signoff` runs signoff with thirteen slots, so the loop bench (the thirteenth run)
starts at once, and the bench lowers its own nice value by 10, so that the runs beside it share
what it leaves; every bench's time-out was raised for the slower sharing. It has not been through
a whole run yet. The lasting fix is a cheaper loop deck: fewer MOS in the CMOS cells that sit
idle in it.

**Seen with the phase_step bench.** Its three runs come after the model's in the rows' order, so
the loop bench became the sixteenth run. `make signoff` now runs sixteen slots. CI's run of
36ba738 with thirteen slots passed in 103 minutes, setup included.

**Job count from the host.** signoff hands each bench run one slot in the rows' order and cannot
start the loop bench ahead of the fifteen runs before it. A fixed sixteen slots would run sixteen
simulations on a smaller host, so `make signoff` now takes twice the host's cores (`nproc`), which
is sixteen on this 8-core machine. The loop bench still starts at once here, with its raised
priority. On a host with fewer than eight cores it starts once enough earlier runs have ended.

**Seen after the drawn divide-by-3.** The duty3 row put 120 duty samples between the spur runs
and the power row, so the loop bench became the 137th run. With sixteen slots the sixteen long
runs before it (vco at three corners and two temperatures, model, phase_step, noise, spur) held
every slot at first, the duty samples went through the few that freed, and the loop bench started
about 33 minutes into the CI rehearsal of 8e41a6b, which took 102.9 minutes in all. CI's own run
of e0766b3 was stopped at 120 minutes in the faults check.

**Fix.** `make signoff` takes four slots a core, 32 here. The long runs take 16 and the duty
samples pass through the other 16, so the loop bench starts once 105 runs have ended, all of them
short samples. In the CI rehearsal of dfb4863 (with the duty bench's held start and the loop
bench's default solver) it started 10 minutes into signoff, and the whole run took 78.4 minutes.
While the slots are full a run gets a quarter of a core or less: the cycles bench at ss took 58
minutes of wall there, against its time-out of 70. The time-outs of the vco, cycles, settle, spur
and phase_step benches are now 110 minutes, the model bench's 90, those of the divider, wake, cp,
outbuf, pfdcp and noise benches 60 and the duty bench's 30. The CPU time grows with the sharing:
31,338 CPU seconds in that rehearsal against 28,191 in that of 8e41a6b, although the duty and loop
benches had become cheaper.
