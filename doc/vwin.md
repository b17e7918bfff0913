# Window comparators

The window comparators (cells/vwin.sp) watch vctrl against vlo and vhi from the bias cell and tell
the logic when the control voltage leaves its window. Both run in continuous time with hysteresis.

| port | level | function |
|---|---|---|
| vdd, gnd | 1.2 V, 0 V | supply |
| en | CMOS, active high | low turns off the reference current, both comparators and their output stages, and holds lo and hi low |
| vctrl | analog | the control voltage. It sees gates only, lv MOS of 4 + 1.6 µm² (hi side) and 4 + 0.6 µm² (lo side) |
| vlo, vhi | analog, 0.29 V and 0.91 V | thresholds, gate loads only |
| lo | CMOS | 1 when vctrl < vlo. It trips on vctrl falling through vlo and releases about 10 mV above it |
| hi | CMOS | 1 when vctrl > vhi. It trips on vctrl rising through vhi and releases about 9 mV below it |

## Design

Each comparator is a differential pair in weak inversion with a current-mirror load, followed by a
class-A gain stage that turns the pair's limited swing into a logic level, two inverters and an
en gate. The hi comparator uses an nmos pair for its inputs near 0.91 V, with a tail of about
1 µA. The lo comparator uses a pmos pair for its inputs near 0.29 V, with a tail of about 2 µA.
A pmos diode into 310 kΩ sets the bias, about 2 µA at tt.

For hysteresis the input device on the vctrl side gets an extra slice (H1x, L1x) that the
comparator's own logic output switches in, so the pair balances at vctrl − n·VT·ln(1 + slice).
The slice adds 40% on the hi side and 15% on the lo side. The switch must take the logic output
itself, because the class-A stage's slow analog output gave a loop gain below one and almost no
hysteresis (doc/notes/vwin-hysteresis.md).

## Measured figures

Hand decks in the bias run folder, not signoff: tb_vwin_CORNER.sp runs a vctrl triangle from 0 to
1.2 V and back over 400 µs with vlo = 0.29 V and vhi = 0.91 V from ideal sources, and vl_CORNER.sp
takes the operating points. The cell is unchanged since these figures were written down with it
(commit db1a565). Trip points are values of vctrl.

| corner | hi rises | hi falls | lo rises | lo falls | hysteresis hi, lo | supply |
|---|---|---|---|---|---|---|
| tt, 27 °C | 0.9095 V | 0.9008 V | 0.2888 V | 0.2986 V | 8.6, 9.7 mV | 8.9 µA (10.7 µW) |
| ss, 125 °C | 0.9046 V | 0.8951 V | 0.2885 V | 0.2991 V | 9.4, 10.6 mV | 7.2 µA |
| ff, −40 °C | 0.9098 V | 0.9024 V | 0.2890 V | 0.2988 V | 7.4, 9.8 mV | 11.4 µA |

The same triangle is now a deck, `benches/vwin_trip.sp` (`make vwin-trip CORNER=C TEMP=T`, about
15 s of one core). It was run with the deck of branch wt/cost on the cell as above (dbc7a1e), and
that branch leaves the cell as it was. The supply is the mean over 90 to 110 µs, with vctrl near 0.6 V.

| corner | hi rises | hi falls | lo rises | lo falls | hysteresis hi, lo | supply |
|---|---|---|---|---|---|---|
| tt, 27 °C | 0.90954 V | 0.90084 V | 0.28886 V | 0.29853 V | 8.69, 9.67 mV | 8.88 µA |
| ss, 125 °C | 0.90456 V | 0.89520 V | 0.28845 V | 0.29913 V | 9.36, 10.68 mV | 7.06 µA |
| ff, −40 °C | 0.90984 V | 0.90243 V | 0.28905 V | 0.29877 V | 7.41, 9.73 mV | 11.50 µA |
| ff, 125 °C | 0.90984 V | 0.89628 V | 0.28761 V | 0.30081 V | 13.56, 13.20 mV | 11.62 µA |

Taking hi from the class-A stage through the NOR alone, without the two inverters, would save
four MOS, but it cut the hi hysteresis to 2.67 mV at ss, 125 °C, so the cell keeps them
(doc/notes/vwin-output-inverters.md).

The leakage into vctrl is 0.7 pA with en high and 1.5 pA with en low at ss 125 °C, and 23 pA at
ff 125 °C. In standby (en low) the cell draws 83 nA at ff 125 °C (0.10 µW), and lo and hi stay
below 30 µV.
