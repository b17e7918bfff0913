# div3: duty cycle under mismatch (open)

Run: the hand bench of div3-duty.md at 8 GHz, 300 mVppd clock, with the corner's header changed to
the kit's mismatch libraries (hbt_*_mismatch, res_*_mismatch, mos_*_mismatch; cap as in the
header), one ngspice run a sample, `.option seed` = sample number. This is not necessarily how
signoff's MISMATCH=1 draws its samples; it was not compared.

| corner | samples | mean | σ | min | max | mean ± 3σ |
|---|---|---|---|---|---|---|
| tt | 30 | 50.12% | 0.47% | 48.98% | 51.11% | 48.71–51.53% |
| ss | 20 | 50.13% | 0.73% | 48.07% | 50.93% | 47.95–52.31% |
| ff | 20 | 50.08% | 0.27% | 49.67% | 50.86% | 49.26–50.90% |
| ss, 600 mVppd clock | 20 (same seeds) | 50.11% | 0.55% | 48.41% | 50.73% | 48.47–51.76% |

Failure: at ss one sample of 20 is at 48.07%, outside the duty3 row's 50 ± 1.5%, and no corner
meets the architecture's target (mean ± 3σ within 50 ± 0.5%).

Where it comes from (tt, 8 samples each, σ of duty; the model's HBT mismatch is a 10% emitter-area
spread per instance whatever Nx, about 2.5 mV of Vbe):
- HBT mismatch only: 0.53%; resistor mismatch only: 0.20%;
- HBTs of the latches only: 0.38%, of which the clock pairs 0.24%;
- the OR, the output followers and every tail: 0.32%;
- full mismatch with a 600 mVppd clock instead of 300: 0.33% (the clock pairs' offset over the
  clock's slope, 7.5 mV/ps at 300 mVppd and 8 GHz);
- doubling the clock and data devices of slave A and master B (two instances in parallel, same
  current): 0.42%, no clear gain, so not kept.

Cause, as far as run: the duty is set by two latches clocked on opposite edges and by one OR, so
every offset in slave A, master B, the OR and the followers moves one edge against the other, and
no single stage dominates. Next steps, not yet tried: a larger clock swing from the oscillator's
buffer (the cheapest: σ falls about as 1/slope for the clock pairs' share); larger emitter
resistors and loads (w = 2 µm) for the rppd share; an output stage with more current so that the
followers' offset meets a steeper edge; checking how signoff's MISMATCH=1 draws its samples.
