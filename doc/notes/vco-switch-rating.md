# vco: the bank switches above the lv rating

**Seen.** The vco bench's switch_v_max (signoff sim, tt, commit 89501b1) is 1.775 V at −40 °C and
1.743 V at 125 °C, both the gate-to-drain voltage of the off bit-3 switch at code 0, vctrl 0.95 V,
against 1.32 V (doc/vco.md). Hand runs of the bench's table deck (run() of benches/vco.py on the
same cell) gave 1.926 V at ff −40 °C and 1.566 V at ss 125 °C, code 0, vctrl 0.95 V. At tt −40 °C
the off switch's drain-to-source voltage reached 1.04 V. With every bit on (code 15, vctrl
0.25 V) the on switches see 1.25 V at tt and 1.337 V at ff −40 °C.

**Cause.** An off switch's nodes are pulled to vdd through 21 kΩ and carry the tank's swing
through the unit capacitor, about ±0.55 V at tt and ±0.68 V at ff, while its gate sits at 0 V. An
on switch has its gate at vdd (1.26 V at ff) and its nodes dip below 0 V by the bank current's drop
across the on-resistance, about 80 mV at ff.

**Attempt: off level at vdd/2.** The complement inverters' pmos sources go to voff, a rppd divider
of vdd (two 21 kΩ, 28 µA, cut by an lv nmos on en, 0.15 pF on voff), so that an off switch's
nodes sit at about 0.6 V. Hand runs of the table deck on a copy of the cell:

| corner, code, vctrl | before | with voff |
|---|---|---|
| ff −40 °C, 0, 0.95 V | 1.926 V (off bit 3, Vgs) | 1.278 V (off bit 3, Vgs) |
| ss 125 °C, 0, 0.95 V | 1.566 V (off bit 3, Vgd) | 1.001 V (off bit 3, Vgd) |
| ff −40 °C, 15, 0.25 V | 1.337 V (on bit 3, Vgd) | 1.337 V (on bit 3, Vgd) |
| ff −40 °C, 6, 0.60 V | not run | 1.387 V (on bit 2, Vgs) |
| tt 27 °C, 6, 0.5714 V | not run | 1.286 V (on bit 2, Vgs) |

The off switches are now within the rating at every point run. Their junctions sit at less
reverse bias and so hold more capacitance, which moves the band plan: band 6 at tt, 27 °C and the
loop deck's vlock0 (0.5714 V) runs at 8.031199 GHz before and 8.019656 GHz after (16 ns runs of
the bench's deck), −1437 ppm. The change therefore waits for the loop's lock point to be
re-derived and is not merged with the measures.

**Open.** The on switches at ff, 1.34–1.39 V, since vdd itself is 1.26 V there and the nodes dip
below 0 V. Not tried: wider switches (less dip, more off capacitance), the on level a little above
0 V, and hv nmos switches with the bank refitted. The whole bench has not been run on the
attempt, so band_low, band_high and band_overlap with it are not known.

**Fix.** The complement inverters now run between voff (vdd/2) and von (about 0.1 V), an rppd
ladder off vdd cut by en, and the amplitude loop holds the tank near 1.7 Vppd. The vco bench
prints switch_v_max 1.26 V at ff, 1.20 V at tt and 1.14 V at ss, at −40 and 125 °C, each the on
bit's gate against its bulk, that is vdd (doc/vco.md, branch wt/vcocell). The band rows stay met
at every one of those points.
