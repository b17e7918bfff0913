# Loop filter

The loop filter (cells/lpf.sp) is passive and of second order. R and C1 in series from vctrl to
gnd set the zero, and C2 from vctrl to gnd sets the ripple pole.

| port | function |
|---|---|
| vctrl | control voltage, from the pump to the oscillator and the window comparators |
| gnd | ground |

| parameter | value | meaning |
|---|---|---|
| rlpf | 6.4 kΩ | zero resistor |
| c1lpf | 62 pF | integrating capacitor, zero at 1/(2π·R·C1) = 0.40 MHz |
| c2lpf | 3.9 pF | ripple capacitor, pole at about (C1 + C2)/(2π·R·C1·C2) = 6.4 MHz |
| n1 | 12 | cap_cmim units that make up C1 |

## Design

The start values come from the architecture's section "Loop" (design review R12). With Icp of
200 µA and Kvco of 230 MHz/V they give a unity gain of 1.40 MHz, the zero at 0.40 MHz, the pole at
6.4 MHz, 62° of phase margin and a closed-loop −3 dB bandwidth of 2.11 MHz. rlpf, c1lpf and c2lpf
are parameters of the cell, so they can be retuned once the oscillator's gain is settled. The
loop's bandwidth and phase margin as built are in doc/model.md.

R is rppd w=2u, the width of the bias cell's Vref/R resistor, so that Icp·R is a resistor ratio
(design review R3). Its length comes from 129.2 Ω per µm of length plus about 35 Ω of heads at tt.
C1 is twelve equal cap_cmim in parallel of about 5.2 pF each, because the kit allows at most 8 pF
and sides of 1.14 µm to 1 mm. C2 is one square cap_cmim of side 51 µm. Both areas are taken at
1.5 fF/µm². The edge term adds about 0.2% to C1, and we leave it in because C1 is not trimmed.

The filter sits beside the pump, and the vctrl route to the pump and to the oscillator is counted
in those cells. The short strap from R to C1 carries the only wire load of this cell.

## Measured figures

An ngspice .op/.ac hand check at tt, 27 °C (run folder pump, rcheck.sp) gave the process numbers
above:

| device | value |
|---|---|
| rppd w=2u l=49u | 6367 Ω, about 129.2 Ω per µm of length plus about 35 Ω of heads |
| cap_cmim 58 µm × 58 µm | 5.055 pF, 1.5 fF/µm² plus 40 aF/µm of edge |

A bench fact on initial conditions across the kit's cap_cmim is in doc/notes/lpf-initial-condition.md.
