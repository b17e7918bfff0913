# retime: clock-to-q of 195 ps at tt

**Seen.** First cut, a transmission-gate master-slave flip-flop with a two-inverter clock buffer
(`rt_tt.sp`, tt 27 C, 30 fF on q): 195 ps from ref to q, against 50-100 ps.

**Cause.** Four stages after the ref edge (two clock inverters, the slave pass gate, the output inverter),
with minimum devices driving the slave node and the output.

**Fix.** One clock inverter only: the slave's nmos pass gate and the master's pmos pass gate take ref
directly; the master's output inverter, the slave pass gate and the output inverter were widened (the
pull-down most, since q falling releases the dividers' reset). Now 97 / 98 ps (q rising / falling) at
tt, 133 / 134 ps at ss 125 C, 73 / 74 ps at ff -40 C, with 10 fF of gates plus the cell's 20 fF wire
estimate on q.
