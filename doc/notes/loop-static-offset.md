# loop: lock_freq missed while the loop moved to its static offset

**Seen.** The loop bench started in step (fb's and the reference's edges together at tclose) and
read 79.8 ppm over the last 0.5 us against the row's 10 (CI run of commit 3d24f94, tt). Its
phase error walked from 0 to -37.6 ps over 0.05-0.4 us and read -7 ppm over the last 100 ns:
the loop was locked, but to a point 38 ps away from where it started, and the window held the
walk.

**Cause.** The PFD and pump do not rest at zero skew. fb leaves the last TSPC stage with a slow
edge, so the PFD's fb flop fires late and the net charge crosses zero with fb ahead of the
reference. The charge-against-skew bench (benches/pfdcp.py, tt, fb from cml2cmos and the TSPC
stages with their loads, vctrl held at the lock voltage 0.487 V) puts the zero at -33.6 ps,
the slope there at 1.33 times the slope at +-300 ps (214 uA), hand run.

**Fix.** The loop bench now measures that offset itself (benches/pfdcp.py beside run 2) and
closes the loop with the reference moved so that fb leads it by the offset, C1 and C2 at the
lock voltage: the loop starts at its own steady state. The offset itself is a design fault of
the PFD's input path (fb's slow edge, with ±2.3 ps alternation from the count stages' load); the
pfd's equal input buffers and a strongly driven fb come with the repairs of the next stage.

| attempt | start | lock_freq | run |
|---|---|---|---|
| 1 | in step (0 ps) | 79.8 ppm | CI run of commit 3d24f94 |
| 2 | fb 35.2 ps ahead (the first pfd+cp estimate), 4 ps step | 3.63 ppm; phase 3.43 ps p-p; rested at -33.3 ps | hand run of the bench's decks, tt |
| 3 | at the measured offset (-33.1 ps), C1 and C2 at run 1's lock voltage 0.5797 V, 5 ps step, trtol 20, reltol 2e-3 | 2.67 ppm; phase 3.75 ps p-p; -37.9 ps at the end | `signoff sim ... loop --corner tt` |
| 4 | as 3, C1 and C2 at 0.5721 V: run 2 found the oscillator 204 ppm fast at 0.5797 V, and the gain of runs 1 and 2 (216 MHz/V) moves the voltage | 11.7 ppm; phase 3.74 ps p-p; -32.6 ps at the end | `signoff sim ... loop --corner tt` |

**Still open: the pump's enable kick.** In attempts 2 to 4 the phase error does not stay at the
offset once the loop closes at 30 ns: it walks by 4 ps before the window opens at 50 ns, then
swings by about 20 ps (-54 ps at 0.1 us in attempt 3, -11 ps at 0.16 us in attempt 4) while
vctrl moves +15/-30 mV at 0.08-0.13 us, and it is back within 1 ps only by 0.45 us. That is the
enable kick of design review L2 (the pump's sources dump charge onto icp_ref when en rises, and
its amplifiers lose their bias). The mean frequency over the window is the phase's net change
over it, so the figure follows where the swing ends: 2.7 ppm for one start and 11.7 ppm for a
start 7.6 mV away. Attempt 4 is the bench as committed, since its start is the nearer to the
loop's steady state, and the row stays unmet until the pump is enabled without disturbing its
bias (the next stage's cp repair).
