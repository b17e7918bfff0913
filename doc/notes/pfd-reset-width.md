# pfd: reset pulse too long and too corner-dependent (fixed)

**Seen.** First PFD (two precharged D=1 flip-flops, reset = nand(up, dn) then two delay inverters
loaded by a cap_cmim, then nand with en): reset pulse 323 / 456 / 659 ps at ff / tt / ss
(run folder `pump`, `pfd_tb.sp`, up/dn overlap at 50% of vdd). Target 100–200 ps.

**Cause.** Six to seven gate delays in the reset loop at 40–80 ps each (heavy nodes: the reset
net drives four gates, the output stage sat inside the loop), and gate delay spreads about 2.0×
from ff (−40 °C, 1.26 V) to ss (125 °C, 1.14 V), which is the whole 100–200 ps window.

**Fix.** A three-gate loop: the flop's internal node y goes straight into one OAI21
(rst = not((yu + yd)·en)), rst pulls x low, x releases y. The output inverters and the
polarity split (inverter / transmission gate) hang off y through one inverter `a`, outside the
loop. The remaining delay is an rppd (0.5 µm wide) from the gate to rst plus a 2 fF cap_cmim:
its spread (rppd × cmim ≈ 0.80…1.23) is smaller than the gates' (≈ 0.72…1.39), so the ratio
ss/ff fell from 2.0 to 1.82. `rdly` = 1.0 kΩ gives 104 / 138 / 189 ps at ff / tt / ss (15 fF on
each output; `pfd_tb.sp` with each corner's header). The ff end has 4% of margin: a heavier
load on y or a gate added to the loop moves the pulse; rerun the three corners after any edit.

The output chain's repair (doc/notes/pfd-gain.md) set `rdly` to 0.5 kΩ and made the pulse
116 / 156 / 216 ps at ff / tt / ss (pump as load, 20 ps edges): the chain must now finish
before the release, so the ss end lies above 200 ps.
