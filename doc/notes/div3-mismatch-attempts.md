# div3: mismatch repairs tried on copies of the cell

The duty of div3 is set by three places only: the clock pair of slave A (the rising edge, through
QA), the clock pair of master B (the falling edge, through mb) and the differential OR with its
output followers. Design review C11 proposes three repairs: each edge-setting device as separate
parallel instances (the kit draws HBT mismatch once per instance, whatever Nx or m), a clock of at
least 600 mVppd at div3, and 2 µm wide resistors. We tried them one at a time and together on
copies of cells/div3.sp on branch wt/div3. The cell itself is unchanged.

## Bench

The hand bench of the note on div3's duty under mismatch was rebuilt with the loads of the IP:

- div3 driven by ideal differential sines at vcc − 1.0 V, 8.0 GHz, 300 mVppd unless stated;
- loaded by cml_div2 #5 (nt=3 lt=7 wl=3 ll=20 lef=1, tail base at gnd as in /3 mode) and by
  outbuf with sel3 high, its pins loaded with 150 fF a side;
- vbn_cml ideal at 0.94 V (tt), 0.8606 V (ss) and 0.9914 V (ff), as in the note on div3's duty cycle;
- the corner's mismatch libraries (mos, res, cap and hbt `*_mismatch`), `.option seed` equal to
  the sample number, one ngspice run a sample, samples 1 to 20;
- ss at 125 °C, tt at 27 °C and ff at −40 °C, the corners' own temperatures;
- duty of d3p − d3n from 3 to 11 ns (21 output periods), 1 ps steps, KLU.

`signoff sim` writes the same libraries and seed for a row with samples (checked with a scratch
configuration that only copies its header), so the open question of the earlier mismatch note is
closed: signoff draws its samples the same way.

Note that every ss and ff deck that stops at its operating point is run again without KLU, then
with `rshunt=1e12 itl1=500 itl4=50`. One sample (ss, e4w copy, 600 mVppd, seed 19) failed all
three and was run from zero with its sources ramped over 1 ns and `uic`, duty from 6 to 14 ns. At
tt the operating point of outbuf fails in every run, also with nominal models (the VBIC
temperature limiter receives NaN; div3 and cml_div2 alone solve), so every tt run starts from
zero in the same way.

With 20 samples a σ is known only to about −24% and +46% (95%). Two runs of the same copy at two
clock swings, and the base against the wide-resistor copy (same device list), draw the same HBT
offsets for each seed, so they can be compared sample by sample (correlation 0.94–0.98 below).
Copies with more instances draw new offsets, so their σ differs from the base's by sampling noise
as well.

## Copies

| copy | change against cells/div3.sp |
|---|---|
| base | none |
| e2 | slave A and master B use their own latch subcircuit whose clock pairs are two Nx=1 instances each; the OR's four pair devices, the output followers, the offset unit and the OR's two pair tails are two instances each |
| e4 | as e2 with four instances |
| w | the unit loads and tail resistor of slave A and master B, the OR's loads and three tail resistors, and the followers' tail resistors at w = 2 µm (loads l = 4.25 µm, tails l = 1.265 µm) |
| e4w | e4 and w together |

A split tail must still carry one unit, so each of its instances has its own emitter resistor:
rppd w=1u l=1.66u for two instances and l=4.26u for four (w=2u: l=3.565u and 8.74u). These came
from DC runs at tt. The split tails carry 1.018 and 1.042 units at ss 125 °C and 0.987 and 0.972
at ff −40 °C, because VT ln n moves with temperature. The OR's three tails move together, so its
balance is kept.

## Results at ss, 125 °C

| copy | clock | mean | σ | min | max | worst | mean ± 3σ | div3 current |
|---|---|---|---|---|---|---|---|---|
| base | 300 mVppd | 50.19% | 0.61% | 48.85% | 51.26% | 51.26% | 48.35–52.03% | 4.41 mA |
| base | 600 mVppd | 50.12% | 0.44% | 49.02% | 50.65% | 49.02% | 48.80–51.45% | 4.42 mA |
| e2 | 300 mVppd | 50.03% | 0.49% | 49.27% | 51.16% | 51.16% | 48.55–51.51% | 4.46 mA |
| e4 | 300 mVppd | 50.21% | 0.52% | 49.13% | 50.95% | 50.95% | 48.64–51.78% | 4.49 mA |
| w | 300 mVppd | 50.22% | 0.61% | 48.85% | 51.25% | 51.25% | 48.39–52.05% | 4.37 mA |
| e2 | 600 mVppd | 50.03% | 0.36% | 49.45% | 50.68% | 50.68% | 48.94–51.11% | 4.46 mA |
| e4w | 600 mVppd | 50.17% | 0.37% | 49.67% | 50.72% | 50.72% | 49.05–51.29% | 4.45 mA |

Paired comparisons (same draws):

| from | to | correlation | σ of the change |
|---|---|---|---|
| base, 300 mVppd | base, 600 mVppd | 0.96 | 0.22% |
| e2, 300 mVppd | e2, 600 mVppd | 0.94 | 0.20% |
| base | w | 0.98 | 0.13% |

## Results at tt and ff

| corner | copy | clock | mean | σ | min | max | worst | mean ± 3σ | div3 current |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 °C | base | 300 mVppd | 50.05% | 0.41% | 49.25% | 50.76% | 50.76% | 48.84–51.27% | 4.74 mA |
| tt 27 °C | e2 | 600 mVppd | 49.94% | 0.23% | 49.52% | 50.39% | 49.52% | 49.26–50.62% | 4.78 mA |
| ff −40 °C | base | 300 mVppd | 50.05% | 0.28% | 49.53% | 50.58% | 50.58% | 49.21–50.90% | 5.30 mA |
| ff −40 °C | e2 | 600 mVppd | 49.96% | 0.15% | 49.65% | 50.30% | 49.65% | 49.50–50.42% | 5.29 mA |
| ff −40 °C | e4w | 600 mVppd | 49.91% | 0.17% | 49.72% | 50.21% | 49.72% | 49.42–50.41% | 5.34 mA |

The tt runs start from zero (see Bench), so their current is the mean from 6 to 14 ns.

## What the figures say

- The larger clock is the one repair that shows clearly in 20 samples. It takes σ from 0.61% to
  0.44% on the base and from 0.49% to 0.36% on e2, sample by sample. The oscillator's buffer
  already gives 575–774 mVppd over every band, control voltage, corner and temperature (row
  vco_swing), so this repair costs no current in div3 and none in the oscillator, except 25 mV
  short at ss −40 °C. The 300 mVppd of the hand benches is the div3_fmax row's drive, not the
  swing that div3 sees in the IP.
- Two instances take σ from 0.61% to 0.49% at 300 mVppd. Four instances gave 0.52%, so no gain
  over two can be seen at 20 samples. Four instances also triple the clock load that the split
  pairs add to the buffer. If the split devices carried the whole σ, two instances would have
  given 0.43% and four 0.31%. Read as variances, about 0.33% of σ comes from devices that were not
  split (the data and hold pairs of slave A and master B, the latches' tails, the mid-swing
  reference).
- The 2 µm resistors change nothing at ss (σ 0.61% against 0.61%, correlation 0.98), so resistor
  mismatch is not worth their area here. They also drop 1% of the current, because the wide tail
  resistors' heads move differently over the corners.
- The split tails raise the current by 1% (e2) and 2% (e4) at ss, as the DC runs predict.

At ss 125 °C with a 300 mVppd clock no copy meets the duty3 row's 50 ± 1.5% (e2 misses by
0.01%). With a 600 mVppd clock the base, e2 and e4w all meet it, and e2 meets it at tt and ff as
well. The architecture's target of mean ± 3σ within 50 ± 0.5% is
met nowhere at ss and tt. At ff, e2 at 600 mVppd sits on its lower edge (49.50%).

## Next

We will build e2 with the oscillator's own swing at div3: two instances of the clock pairs of slave
A and master B, the OR's pairs, tails and offset unit and the output followers, with 1 µm
resistors. It costs no current of its own (the split tails draw 1% more at ss and slightly less at
ff, which moves the OR's swing and not its balance), 13 more HBTs and two more clock-pair bases on
each clock line. Before it is built, the vco bench must run with the copy's load on the buffer, and the duty bench
must drive div3 with the buffer's swing. The ±0.5% target needs a further step on the devices that
were not split, starting with the data pairs of slave A and master B.

## Built

e2 is the cell since commit 8b81201. The signoff duty bench with the buffer's own followers as the
clock source gives a larger σ at ss 125 °C than this hand bench's ideal sources (section "Duty
under mismatch" of the divide-by-3's datasheet), because the followers' own mismatch moves the
clock's duty.
