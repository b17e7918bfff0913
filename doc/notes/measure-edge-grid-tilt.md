# measure: a fitted grid tilts towards an alternating pattern

**Seen.** On the first outbuf deck at ss (/3 selected), the edge error from a straight line fitted
to 16 rising edges read 4.3 ps, while the edges plainly alternated by 3.75 ps. The residuals of
the odd and even edges drifted in opposite directions across the window.

**Cause.** An alternating pattern over an even number of edges correlates with the edge index, so
the least-squares line takes part of it as a change of period and tilts.

**Fix.** `edge_grid_pp` takes the period when the bench knows it, and then fits only the offset.
The outbuf bench gives it the exact output period (its clock is an ideal 8.16 GHz source divided
by 2, 3 or 6). A pytest case holds both readings of an alternating pattern.
