# fbdiv: the shared reset shift released the chain late

**Seen.** With one cml_rst for the four cml_div2 stages at stages=4 and an estimated 24 fF on
the shared rb (commit a11f04f), the divider bench at tt gave the first fb edge one input cycle
later than before at 11, 12, 13 and 14 GHz (46.9, 48.0, 49.2 and 50.3 input cycles after rst
falls, against 45.9, 47.0, 48.2 and 49.3 on dbc7a1e); 8 to 10 GHz were unchanged. rb in reset was
2.053 V, as before.

**Cause.** Each stage's own shift drove its base alone. The shared rb also carries the route
along the four stages. Hand runs of the bench's 11 GHz deck at tt, rb's fall through 1.7 V after
rst falls at 0.63 ns:

| rb driven by | rb through 1.7 V | first fb edge |
|---|---|---|
| a shift in every stage (dbc7a1e) | 1.0181 ns | 4.7989 ns |
| one shift, stages=4, no route capacitance | 1.0195 ns | 4.7989 ns |
| one shift, stages=4, 24 fF | 1.0472 ns | 4.8898 ns |
| one shift, stages=6, 24 fF | 1.0360 ns | 4.7989 ns |
| one shift, stages=8, 24 fF | 1.0298 ns | 4.7989 ns |
| stages=4 with R1 and R2 doubled | 0.9981 ns (rb 1.99 V in reset) | 4.7989 ns |
| stages=4 with R1, R2 and the inverter doubled | 1.1873 ns | 4.9807 ns |

Most of the delay from rst to rb is the 25 kΩ pull-up on the inverter's input, which scales with
the whole shift and not with its output alone.

**Fix, in part.** stages=6 (top/fbdiv.sp, commit 16bb796): rb falls 18 ps after a stage's own
shift, and the first fb edge of the hand run at 11 GHz is back where it was. The shift draws
0.9 mA while rst is high, against 0.6 mA for the four shifts before. The divider bench on the
fix still gives the first fb edge one input cycle late at 13 and 14 GHz at tt (49.2 and 50.3) and
at 8 GHz at ss (45.5 against 44.5 on c6210b1); every point divides by 32 and fmax_ghz is 14 at
tt, ss and ff (doc/dividers.md). The release lies within those 18 ps of a capture edge there. The
loop bench's deck at tt puts fb's first edge after 11 ns at 11.42703 ns, against 11.42698 ns on
dbc7a1e, so its stated start holds. Not done: a shift placed so that the route adds no delay
(stages=8 left 12 ps, a hand run at 11 GHz).
