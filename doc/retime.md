# Retime

The retime cell (cells/retime.sp) is a static master-slave D flip-flop of transmission gates. q
takes d at each rising edge of ref and drives the dividers' rst, so the release of the reset
(q falling) lands on a rising edge of the reference.

| port | level | function |
|---|---|---|
| vdd, gnd | 1.2 V, 0 V | supply |
| ref | CMOS, 245–255 MHz | the reference |
| d | CMOS | from the logic, which changes it well after a ref edge |
| q | CMOS, active high | the dividers' rst |

## Design

The cell has a single clock inverter. The slave's nmos pass gate and the master's pmos pass gate
take ref itself, so clock-to-q is one pass gate and one output inverter after the ref edge. The
first cut with a two-inverter clock took 195 ps at tt (doc/notes/retime-clock-to-q.md). The
output's pull-down is the strongest device, because q falling is the release.

The cell has no reset and no enable. Its state is unknown from power-up until the first ref edge.

## Measured figures

Hand decks in the bias run folder (rt_CORNER.sp) drive ref at 250 MHz with 40 ps edges and set d
1 ns after the edges, with 10 fF of rst gates on q besides the cell's 20 fF wire estimate.
Clock-to-q runs from ref at vdd/2 to q at vdd/2. The cell is unchanged since these figures were
written down with it (commit db1a565).

| corner | q rising | q falling (release) |
|---|---|---|
| tt, 27 °C | 97 ps | 98 ps |
| ss, 125 °C | 133 ps | 134 ps |
| ff, −40 °C | 73 ps | 74 ps |

The supply current is 11.7 µA at tt (14 µW). q followed d at all six edges of the bench at tt and
ss.
