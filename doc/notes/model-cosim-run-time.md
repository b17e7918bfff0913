# model: the cold start's step

**Seen.** The relock runs of the model take a 0.5 ps step everywhere (3 µs in about 170 s of
one core at tt). The cold start lasts some 32 µs from rst_n to lock, so the same step would cost
about 30 minutes a reference frequency. The bridges read a crossing at the first time point after
it, so the step also sets how well the model's PFD sees the phase error.

**Tried.** With a 20 ps longest step and no other control, the steps away from the edges were all
20 ps and every crossing was read up to 20 ps late. A 1.2 µs piece of the cold start cost 6.0 s
with the logic and 3.3 s with its outputs tied off: d_cosim costs about as much as the analog
part, since it is called at each time point.

**Fix.** model/ip.sp holds two pulse sources whose corners are breakpoints every 4 ps from 14 ps
before each ref crossing to 18 ps after it. ngspice cuts the step after each breakpoint to a tenth
of the gap, so the steps there stay below 2 ps (0.16-2 ps in the run's time points), and the
longest step elsewhere is 50 ps. Near lock fb's crossing lies in that window, where it is read
within 2 ps. Far from lock it may be read up to 50 ps late, which the 10 ps figure does not
depend on. One cold start to lock and 0.5 µs beyond costs 80-100 s of one core.
