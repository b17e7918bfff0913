# Jitter budget

The jitter row is judged on an estimate. ngspice has no periodic noise analysis and its devices
are silent in transient, so the budget (`model/budget.py`, bench `noise`) takes each source's
noise from small-signal runs at its operating point and shapes it by the loop fitted at the same
corner. The figure is the rms jitter at the /2 output from 10 kHz to 100 MHz, with the reference
taken as ideal. A divider leaves the jitter of its input unchanged, so the /2 output carries the
oscillator's jitter plus that of the /2 stage and the output buffer.

`make noise CORNER=ss` runs the bench as signoff does. It prints `jitter_ps` (row jitter, and the
stretch row jitter_stretch) and `jitter_SOURCE_ps` for each source, and writes the spectra by
source to `noise_by_source.txt` in its run folder.

## Sources

| source | how it is taken | shaping to the oscillator's phase |
|---|---|---|
| pump | .noise of the bias cell and pump with both switch pairs on, vctrl held at the lock voltage, then with both off; the on spectrum is weighted by the PFD's reset pulse over the reference period | N (2π / Icp) times the closed loop's low pass |
| filter | .noise of the lpf cell with vctrl open: the resistor's noise seen at vctrl | Kvco / f times the loop's high pass |
| oscillator | impulse sensitivity from charge kicks across the tank, times the tank's own noise current and the pair's noise factor | the loop's high pass |
| dividers and PFD | allocation, 0.3 ps | not simulated |
| /2 and output buffer | allocation, 0.2 ps | not simulated |

The loop is the one that the model bench fits: the band that holds 8.0 GHz, its lock voltage and
Kvco from the vco bench's runs, Icp as the mean of the pump's DC up and down currents at the lock
voltage, and R, C1 and C2 from the filter's impedance. The .noise decks run without KLU.

### Pump

At lock the pump conducts only while the PFD's reset pulse holds up and dn together, so .noise in
the on state overstates its share and .noise at the idle point reads nearly nothing (design review
R11). The pump's current noise into vctrl is therefore

S_pump = d S_on + (1 − d) S_off, with d = t_reset × fref,

where t_reset is the width of up's and dn's pulses measured with ref and fb together, the pump as
load, at this corner's lock voltage. For noise that is white over many reference harmonics this
is exact, because gating by a 0/1 window keeps the window's mean square, d. The bias cell's and
the pump's mirrors are in both decks. Their flicker noise is slow against the reference, and for
such noise the low-frequency share is d² rather than d, so the weighting overstates it. We keep d
for every part of the spectrum, and the pump's figure is an upper bound.

The case with a known answer (`tests/test_budget.py`) gates unit white noise at 250 MHz with a
duty of 0.0375 and 0.25 and reads its spectrum below 100 MHz at d times the ungated one, within 5%.

### Oscillator

One transient of the vco bench's circuit (the band that holds 8.0 GHz, at its lock voltage, the
dividers' input load, 2 ps step) carries 24 triangular kicks of 5 fC across tankp and tankn, ten
periods apart and each 1/24 of a period later in the cycle than the one before. A second run with
the kicks at zero takes the same time steps. The change of the zero crossings' delay between the
runs, read over the three periods before each kick and before the next, gives the phase shift per
charge h(x) at 24 points of the cycle. The kick is about 1% of the tank's charge swing, and a run
whose crossings move by more than a quarter period is refused.

The tank's noise current S_t is taken at its resonance from .noise and .ac of the oscillator with
en low (pair and buffer off), so the coil, band switches, varactors and base network are in it.
The pair and the tail add to it by the factor F of Rael and Abidi's form, with γ = 1/2 for the
HBTs and the tail's gm taken at the pair's mean current without its degeneration, an upper bound:

S_φ,free(f) = ⟨h²⟩ F S_t / (2π f)².

The pair's and tail's noise is not taken at the cycle's bias points, since the cell is read
through its ports and tankp and tankn alone. As a check, the tank-Q form,
2 (4 F k T Rp / V0²) (f0 / (2 Q f))², is printed beside it and agrees within 3% at every corner.

## Results

The noise bench on branch wt/budget at e67ad51, one ngspice process at a time. The rows are
judged at ss alone, and tt and ff are printed for comparison.

| | ss (125 °C) | tt (27 °C) | ff (−40 °C) |
|---|---|---|---|
| band, lock voltage | 3, 0.690 V | 7, 0.732 V | 11, 0.512 V |
| Kvco | 209.0 MHz/V | 212.9 MHz/V | 191.9 MHz/V |
| Icp, R, C1, C2 | 174.7 µA, 7.18 kΩ, 68.4 pF, 4.31 pF | 197.1 µA, 6.40 kΩ, 62.1 pF, 3.91 pF | 229.7 µA, 5.71 kΩ, 55.9 pF, 3.52 pF |
| reset pulse, duty | 215.7 ps, 0.0539 | 156.1 ps, 0.0390 | 115.6 ps, 0.0289 |
| tank Q, Rp (differential) | 8.40, 293 Ω | 8.30, 289 Ω | 8.30, 292 Ω |
| amplitude (differential peak), F | 0.816 V, 5.65 | 0.979 V, 8.10 | 1.111 V, 11.15 |
| rms impulse sensitivity | 1.56e12 rad/C | 1.29e12 rad/C | 1.12e12 rad/C |
| pump | 0.424 ps | 0.339 ps | 0.262 ps |
| pump, on state unweighted | 1.825 ps | 1.718 ps | 1.540 ps |
| filter | 0.057 ps | 0.047 ps | 0.037 ps |
| oscillator | 0.131 ps | 0.110 ps | 0.100 ps |
| dividers and PFD (allocation) | 0.3 ps | 0.3 ps | 0.3 ps |
| /2 and output buffer (allocation) | 0.2 ps | 0.2 ps | 0.2 ps |
| **jitter_ps** | **0.574 ps** | **0.509 ps** | **0.458 ps** |
| CPU time | 1.7 min | 2.0 min | 2.6 min |

The jitter row (at most 1.2 ps at ss) and the stretch row (1.0 ps) are met by the estimate. The
pump dominates, and its share is flicker noise of the mirrors below about 200 kHz, where the
weighting by d is an upper bound. The weighting lowers the pump's share by 4.3 times at ss.

![Phase noise by source at ss](plots/noise_ss.png)

`python3 doc/plots/plot_noise.py build/signoff/noise_ss/spec/noise/ss doc/plots/noise_ss.png`
draws the plot from the bench's run folder.

## Not covered

- The dividers and PFD, and the /2 stage with the output buffer, enter at their allocations
  (0.3 and 0.2 ps, 0.36 ps together). Without them the simulated sources give 0.447 ps at ss.
- The reference's own noise is not included.
- The oscillator's flicker noise (its 1/f³ region) is not modelled.
