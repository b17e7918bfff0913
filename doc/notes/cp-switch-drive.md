# cp: switch gates did not swing within the reset pulse (fixed)

**Seen.** PFD + pump + filter at tt: 28.7 → 60 fC a cycle at zero skew and a charge slope of
0.32 fC/ps over ±200 ps (`loop_tb.sp`). The down switch's gate reached only 0.85–0.92 V during
the 140 ps overlap; its source (xd) sits at vctrl minus 130 mV, so the nmos barely conducted and
the overlap added up current instead of cancelling it.

**Cause.** Minimum-size gates (nand2, nor2, oai21, aoi21) drove ten switch units each, and the
nor2's series pmos is slow to rise.

**Fix.** The four switch drivers at four times the size (`k=4`), the PFD's output inverters at
4u/2u with its polarity split resized to keep up/upb skew under 8 ps. Zero-skew charge fell to
−2.4 fC a cycle. The remaining gain error near zero is the PFD's (pfd-reset-nonlinearity.md).
