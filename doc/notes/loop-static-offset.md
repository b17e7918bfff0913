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
| 2 | fb 35.2 ps ahead (the first pfd+cp estimate), 4 ps step | 3.63 ppm; phase 3.43 ps p-p; it rested at -33.3 ps | hand run of the bench's decks, tt |
| 3 | at the offset the bench measures, 5 ps step, trtol 20, reltol 2e-3 | see the README's results | `signoff sim signoff/fumarole.toml loop --corner tt` |

The second run rested 0.3 ps from the bench's own figure (-33.6 ps), which is what the bench's
start relies on.
