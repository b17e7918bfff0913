# outbuf: a gate subcircuit that signoff's netlist left out

**Seen.** The first gating of div3 in /2 mode was a 1.2 V CMOS gate (en_div3 and not sel2) as its
own subcircuit in cells/outbuf.sp, used only by top/fumarole.sp. `signoff sim ... outbuf` stopped
at once with "unknown subckt" for it.

**Cause.** signoff writes each listed cell's netlist from its own subcircuit and the subcircuits
that it uses. A subcircuit in the cell's file that the cell does not use is dropped, so a level
file cannot rely on it.

**Fix.** The tail-base switch that outbuf already uses (outbuf_sw) gained a third input, c, that
turns it off while high, and a multiplier m for its pass gate. Inside outbuf, c is tied to gnd.
The output path in top/fumarole.sp gates div3's vbn_cml with it (a and b at en_div3, c at sel2,
m=4) and cml_div2 #5's vbn_cml (a at en_div3, b at sel6). A kit standard cell was not used,
because every deck that includes top/fumarole.sp would then have to include the kit's cell
library as well.
