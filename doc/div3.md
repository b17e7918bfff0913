# Divide-by-3

The divide-by-3 (cells/div3.sp) divides the oscillator by three with a 50% duty cycle, in HBT CML
on vcc, by the technique of the specification (section "The technique: a 50% duty-cycle
divide-by-3 in HBT CML"). Two master-slave flip-flops A and B with D_A = NOR(QA, QB) and D_B = QA
count 00, 10, 01, so QA is high for one input period in three. The state 11 goes to 01 and then
00, so the counter has no lock-up state. Master B is a latch transparent on the clock phase
opposite to A's slave, so it already delays QA by half an input period and serves as the delay
latch. OR(QA, mb) is then high for 1.5 input periods of 3.

## Ports

| port | level | function |
|---|---|---|
| vcc, gnd | 2.5 V, 0 V | supply |
| inp, inn | CML, common mode about vcc − 1.0 V | clock from the oscillator's emitter-follower buffer |
| en | CMOS 1.2 V, active high | low turns every tail off |
| outp, outn | CML at emitter-follower level, common mode vcc − 1.06 V at tt | fin/3 at 50% duty, in three levels: −150 mV while low, +150 or +450 mV while high |
| vbn_cml | bias | tail base voltage from the bias cell (the CML unit of doc/interfaces.md) |

## Design

Every tail is one CML unit, an npn13G2 Nx=1 with an rppd w=1u l=0.5u emitter resistor (the OR's
pair tails and offset unit are split, see below). With the
bias cell's vbn_cml it carries 0.51 mA and drops 300 mV across a unit load (rppd w=1u l=2u) at
every corner. The four latches and the NOR take five units, the OR three and the two output
followers two, so the cell draws ten units, 4.9 mA at tt.

We shift en into the vcc domain with an hv nmos against a weak long hv pmos, which draws a few µA
(an estimate) only while en is high, and an hv inverter. The tails' base node vbl comes from
vbn_cml through a wide pass gate. It carries the ten tails' base current, about 25 µA at tt, with a
drop well under 1 mV, since 1 mV on the base is 0.7% of the tail current. With en low vbl sits at
gnd. A MIM capacitor on vbl keeps the clock's common-mode kick off the tails.

The NOR in the counter is a single-level emitter-coupled gate against a reference at mid-swing,
vcc − 150 mV. The reference is the mean of the complementary outputs of slave A and master B, taken
through four 20 kΩ rppd that each carry 1.5% of a side's current. In every state one side of each
pair is low, so the reference sits half a swing below vcc whatever the swing, and it costs no
current. A 0.3 pF MIM to vcc filters it with 1.5 ns, well below the 2.6 GHz ripple. The NOR's
timing sets no duty cycle.

The OR that sets the duty is differential (div3_or). Two unit pairs on QA and mb and one unit of
offset current are summed on half-unit loads (rppd m=2, 292 Ω), so out = sign(a + d + 1) with
a, d = ±1.

| QA, mb | yp − yn |
|---|---|
| both low | −150 mV |
| one high | +150 mV |
| both high | +450 mV |

The sum crosses zero exactly where QA does (the rising edge) or where mb does (the falling edge),
so both edges see the same kind of transition and the duty does not depend on a single-ended
threshold. The common mode is vcc − 225 mV in every state. The deepest drop is 450 mV on yn, so
the input devices are forward biased base to collector by at most 0.45 V, and only while both
inputs are high.

Slave A and master B each drive one latch's data pair, the OR's input and two reference
resistors, and QA also drives the NOR on qa_p. That input device delays QA by about 1 ps, −0.2% of
duty at every corner. The smallest MIM capacitor (about 2 fF) on each side of mb delays mb by the
same amount.

### Mismatch repairs

The duty is set by slave A (the rising edge, through QA), master B (the falling edge, through mb)
and the OR with its output followers, so an offset in any of them moves one edge against the
other. The kit draws an npn13G2's mismatch once per instance, whatever its Nx, so these devices
are built as two separate Nx=1 instances in parallel:

- the clock pairs of slave A and master B, which use their own latch (div3_edge_latch);
- the OR's four pair devices and its offset unit;
- the OR's two pair tails, each split into two half-unit instances with their own emitter resistor
  (rppd w=1u l=1.66u), so that a split tail still carries one unit;
- the two output followers.

This adds 13 HBTs and puts two more clock-pair bases on each clock line, which the oscillator's
buffer must drive. The repair's other half is the clock: the oscillator's buffer gives div3
575–774 mVppd (row vco_swing), and the duty bench drives div3 at that swing. The split tails
carry 1.018 units at ss 125 °C and 0.987 at ff −40 °C, which moves the OR's swing and not its
balance. The repairs tried and the choice among them are in the note "div3: mismatch repairs tried
on copies of the cell".

The cell carries no wire loads of its own. Every bench simulates the extraction of its layout.

## Layout

layout/div3.py draws the cell from the kit's own PCells (npn13G2, rppd, cmim, nmosHV, pmosHV,
ptap1, ntap1) into build/gds/div3.gds, with every wire placed by the script. `make layout` draws
it, runs `signoff run signoff/div3.toml` and writes the extraction to build/extracted/div3.spice.
The script reads the flat device list from cells/div3.sp and stops if a device has no place.

The devices stand in seven rows. Between two rows runs a channel of Metal3 tracks. A terminal
reaches its track on Metal2 when it goes up and on Metal4 when it goes down, and a net that uses
more than one channel is joined by one vertical Metal5 strap. vcc and gnd have 2 µm tracks and
straps.

| row, bottom up | devices |
|---|---|
| 0 | master A, the substrate tap |
| 1 | slave A |
| 2 | the OR (tails, pairs A, loads and offset, pairs D, tails), master B's emitter resistor |
| 3 | master B, the two MIMs on mb, the NOR |
| 4 | slave B, the four vref resistors (turned along x) |
| 5 | the output followers, the enable and tail-base switches |
| 6 | the MIMs on vbl and vref |

Slave A, the OR and master B are stacked, so QA takes channels 2 to 4 and mb channels 3 and 4. The
NOR sits beside master B, where qa_p reaches it on channel 3, and the vref resistors sit beside
slave B, where both sides of QA and of mb reach them on channel 4. Both sides of every matched net
therefore use the same channels and straps. The OR's collectors are grouped in the middle of its
row and the followers stand under the OR's straps. The masters' clock bases go up and the
slaves' down, so the clock keeps to channels 1 and 4. Every HBT is its own instance, so the
extraction keeps parallel devices apart. The tails of slave A, the OR and master B return on the
single ground track of channel 2, which meets the block's ground strap at one place, and the
substrate has one tap.

Most of the wiring capacitance is sidewall and fringe capacitance of long tracks and stubs, so the
tracks are spaced by what runs beside them:

| spacing | value |
|---|---|
| track and stub width | 0.2 µm |
| between a pair's two sides | 1.5 µm |
| between a pair and any other track | 1.0 µm |
| between other tracks | 0.5 µm |
| between two straps | 2.0 µm |

Local nets share a track where their spans leave 2 µm. The tracks of a channel are sorted by the
terminals that reach them from below and from above, so the stubs are short, with the stubs of
the matched nets and the clock weighted four times. A pair's two sides are swapped in some
channels (TWIST in the script) so that each side has the same neighbours. What remains is
trimmed with 2 to 11 µm of extra track (TRIM), set from the extraction, and both sides of mb
carry some, so that mb lies within 0.5 fF of QA. Each net's capacitance to ground and to every
other net, from build/extracted/div3.spice by `python3 layout/caps.py`:

| net | p side (fF) | n side (fF) | before (fF) | schematic estimate (fF) |
|---|---|---|---|---|
| qa | 22.08 | 22.18 | 35.26 / 35.04 | 8 |
| mb | 21.95 | 22.08 | 35.16 / 35.14 | 8 |
| or | 19.28 | 19.35 | 49.91 / 49.82 | 4 |
| out | 5.99 | 6.09 | 10.87 / 10.77 | 6 |
| in | 14.80 | 14.84 | 28.10 / 28.06 | 12 |

"Before" is the drawing of commit a4f28c8, with 0.3 µm tracks 0.5 µm apart in a fixed order, the
NOR beside slave B, the vref resistors beside master B, and up to 58 µm of extra track to
balance qa_n against qa_p. Every pair's sides now lie within 0.13 fF, and QA and mb within
0.23 fF of each other, inside the 0.5 fF that design review C11 allows.

The two MIMs on mb are 1.16 µm squares, because the kit's least MIM area is 1.3 µm² (rule MIM.f)
and the schematic's former 1.14 µm square has 1.2996 µm².

From `signoff run -j 1 signoff/div3.toml --out build/signoff/div3` on the cell, script and
configuration of commit 112b7c9 (6 min 18 s of wall time, SIGNOFF PASS):

| figure | value |
|---|---|
| size | 119.4 × 168.6 µm |
| area (div3.area_um2) | 20,131 µm² |
| wiring capacitance (div3.wiring_fF) | 500.9 fF (627.3 fF on a4f28c8), against 134 fF of estimated wire loads in the schematic before |
| DRC, the kit's KLayout deck | no violation (density and antenna rules not run) |
| LVS | 96 devices (parallel ones merged) and 8 ports match |
| fault div3_or_via (one OR collector's via left out) | caught by LVS |

The div3_range bench finds the highest input frequency that the extraction divides by exactly 3.
It drives a 300 mVppd sine through 50 Ω and 20 fF a side, with the bias cell live and the output
buffer's /3 input (selected) and cml_div2 #5 as loads. It tries 9 GHz, then 15 GHz, then halves
the interval three times, so the figure is the last frequency that passed (0.375 GHz resolution).

| div3_fmax (GHz) | tt | ss | ff |
|---|---|---|---|
| −40 °C | 15.0 (the search's top) | 14.25 | 15.0 (the search's top) |
| 125 °C | 15.0 (the search's top) | 13.5 | 15.0 (the search's top) |

On a4f28c8 the same bench gave 12.75, 11.25 and 15.0 GHz at −40 °C and 11.25, 9.75 and 13.5 GHz
at 125 °C (tt, ss, ff). The row needs at least 9 GHz at every corner. Above the range the counter
slips, and periods of 2, 4 or 5 input cycles were seen.

### Duty at ss 125 °C on the extraction

We ran `make draw` and `signoff sim signoff/fumarole.toml duty --corner ss --at temp=125
--samples 20 -j 2 --out build/signoff/duty_ss` on commit 112b7c9, and the same on a copy of the
tree of commit e53a5d8, which holds the drawing of a4f28c8 (`--out
build/signoff/duty_ss_base`). The schematic's figures are those of section "Duty under mismatch"
(commit db6c34d). Each figure is the one of the three frequencies farthest from 50%. The ranges
are the samples' least and greatest values, and σ is the samples' standard deviation.

| figure | drawing of a4f28c8 | drawing of 112b7c9 | schematic |
|---|---|---|---|
| duty_pct, 20 samples | 47.24–52.80% | 48.37–50.72% | 48.64–51.20% |
| σ | 1.69% | 0.65% | 0.68% |
| mean ± 3σ (row duty3, 48.5–51.5%) | 45.38–55.53% | 47.73–51.60% | 47.90–52.00% |
| pin_duty_pct, 20 samples | 45.78–56.13% | 47.00–51.39% | 47.78–51.79% |
| σ | 2.65% | 1.29% | 1.13% |
| mean ± 3σ (row pin_duty) | 43.07–58.95% | 45.70–53.43% | 46.56–53.37% |
| clock_mvppd | 532–570 | 577–602 | 586–605 |

The lighter wiring brings σ at div3 back to the schematic's and the clock to within 10 mV of it.
Row duty3 is still missed at ss 125 °C, by 0.77% at the low end and 0.10% at the high end, as on
the schematic. The other corners and temperatures have not run on this drawing.

## Duty bench

The duty bench (benches/duty.py, bench duty of the sign-off configuration) runs div3 as it runs in
the IP in /3 mode, one mismatch sample a run:

- the clock comes through a copy of the oscillator's buffer (npn13G2 Nx=1 followers with 1 mA
  Nx=2 tails from vbn_cml), whose bases take a 640 mVppd sine at 0.92·vcc, so div3 sees the
  followers' source impedance and their slower falling edge, with 20 fF of wire a side;
- cml_div2 #1 runs on the same clock lines and feeds outbuf's /2 input;
- div3 drives cml_div2 #5 (its tail off, as in /3 mode) and outbuf with sel3 high, 150 fF a pin;
- vbn_cml and vbn_div6 come from an operating point of the bias cell in the same sample;
- signoff's header gives the corner's mismatch libraries and the seed, so every device of the
  deck draws its own offsets, the buffer copy, cml_div2 and outbuf included.

One run steps the clock from 7.84 to 8.0 and 8.16 GHz, phase continuous. Each frequency is
measured over a 1.2 ns window (two or three whole output periods) that starts 0.4 ns after its step.
A short coarse run comes first and gives each HBT's settled self-heating, and the duty run starts
from it, because from the plain operating point the pins' duty drifts by 0.25% over tens of ns
(note "div3: the duty bench's start").

| figure | meaning |
|---|---|
| duty.duty_pct | duty of d3p − d3n at div3's output, the one of the three frequencies farthest from 50% (row duty3) |
| duty.pin_duty_pct | the same at outbuf's pins (row pin_duty, a goal of the design, design review C13) |
| duty.clock_mvppd | the least clock swing at div3's input over the three windows |
| duty.div3_ma | div3's supply current |

The run length and step were chosen against long fine runs on one sample (tt, 125 °C, sample 1):
single-frequency runs of 12 ns at 0.25 ps steps, read from 3 to 12 ns (at 8.16 GHz a 20 ns run
read from 10 to 20 ns), all from the same settled self-heating. These were hand runs of the
bench's own functions (commit e532fb1, with rshunt=1e12). The chosen setting (2 ps step, 4 ps
largest step, 1.2 ns windows) stays within 0.013% of them, against the 0.05% allowed.

| setting | 7.84 GHz div3 / pins | 8.0 GHz div3 / pins | 8.16 GHz div3 / pins |
|---|---|---|---|
| long fine runs | 49.2753 / 48.7084% | 49.2740 / 48.6920% | 49.2729 / 48.6763% |
| 1 ps step, 2 ps largest, 1.55 ns windows | 49.2740 / 48.7065% | 49.2720 / 48.6909% | 49.2722 / 48.6752% |
| 2 ps, 4 ps, 1.55 ns windows | 49.2708 / 48.7065% | 49.2675 / 48.6929% | 49.2679 / 48.6685% |
| 3 ps, 6 ps, 1.55 ns windows | 49.2689 / 48.7090% | 49.2595 / 48.6917% | 49.2576 / 48.6683% |
| 2 ps, 4 ps, 1.2 ns windows (chosen) | 49.2691 / 48.7082% | 49.2740 / 48.6900% | 49.2603 / 48.6727% |

Both runs start their operating points with KLU, then with KLU and gmin=1e-10, then with the
default solver. The duty run holds every HBT's thermal node at its settled rise in its operating
point alone, through a behavioural source of 1e6 W/K on the node that is off after time zero.
The bench held them with .ic up to commit e0766b3. That held operating point cost about five
times the matrix load time an iteration (4.4 against 0.9 ms in ngspice's own figures for the
operating point alone, ss 125 °C, sample 3), and at 125 °C KLU's start failed in about a
quarter of the samples, each failed start costing 5–60 s (note "div3: the duty bench's start").

### Cost of a sample

We ran the bench before and after that change on the same samples, two at a time on this 8-core
host while other sessions shared it (load average 6–8):
`signoff sim signoff/fumarole.toml duty -j 2 --corner tt --at temp=125 --samples 3 --out
build/signoff/base_tt_125` (after_tt_125 after the change), and the same for ff and ss at 125 °C
and for tt at −40 °C, on commit e0766b3 (before) and f05528b (after). The CPU times are the bench's sum over its ngspice runs,
as each sample's log prints it, and the whole-process figures are /usr/bin/time's user seconds
of each signoff command.

| corner | before, samples 1–3 | after, samples 1–3 | failed starts, before / after | whole process, before / after |
|---|---|---|---|---|
| tt −40 °C | 19.2, 15.2, 12.7 s | 13.9, 14.0, 14.7 s | 0 / 0 | 49.8 / 45.2 s |
| tt 125 °C | 87.0, 30.5, 19.5 s | 17.6, 15.4, 12.7 s | 2 / 0 | 140.2 / 48.0 s |
| ss 125 °C | 16.4, 20.9, 15.2 s | 18.5, 20.3, 13.3 s | 0 / 0 | 55.3 / 55.0 s |
| ff 125 °C | 120.0, 159.4, 17.6 s | 14.3, 20.6, 13.4 s | 4 / 0 | 300.3 / 51.3 s |

In these 12 samples duty_pct and pin_duty_pct moved by 0.0001% at ss 125 °C and not at all in
the printed digits elsewhere, clock_mvppd by at most 0.001 mV and div3_ma by at most 0.0001 mA. Where nothing failed before, the cost is unchanged within the
host's noise, because the held operating point is a small part of a sample.

The whole sign-off set after the change (`signoff sim signoff/fumarole.toml duty -j 2 --out
build/signoff/full_after`, commit f05528b, 120 runs) took 1,652 CPU seconds of ngspice in all
and 14.9 minutes of wall on two cores of the shared host, against 3,146 CPU seconds in the CI
rehearsal of b1904a0, whose host ran nothing else. Every sample ran. Its means, σ, ranges and clock swings agree with the
rehearsal's (section "Duty on the drawn block") to the table's last digit at all six points.
The whole set was not run before the change on this host, and ss and ff at −40 °C were not run
before and after on the same samples.

| corner | mean | median | largest | samples with a second start | samples over 30 s |
|---|---|---|---|---|---|
| tt −40 °C | 11.9 s | 11.2 s | 14.7 s | 0 | 0 |
| tt 125 °C | 14.1 s | 14.2 s | 17.3 s | 0 | 0 |
| ss −40 °C | 13.7 s | 13.8 s | 15.9 s | 0 | 0 |
| ss 125 °C | 12.6 s | 12.3 s | 17.0 s | 1 | 0 |
| ff −40 °C | 13.6 s | 12.9 s | 17.6 s | 0 | 0 |
| ff 125 °C | 16.8 s | 16.8 s | 30.6 s | 1 | 1 |

Two samples needed a second start. The duty run of ss 125 °C sample 17 started with gmin=1e-10
(15.5 s). The heating run of ff 125 °C sample 12, which the change does not touch, failed its
first start, and that sample took 30.6 s. A heating run at twice the step was tried and dropped (note "div3:
a coarser step for the duty bench's heating run").

## Measured figures

### Duty on the drawn block

These are the duty bench's runs in the CI rehearsal of b1904a0 (`.ci/run` on a clean clone, every
corner at −40 and 125 °C, 20 samples each): the drawing of 112b7c9 extracted, and the oscillator
buffer's tails as two separate units a side in the bench's copy of the buffer, as in cells/vco.sp.
Each figure is the one of the three frequencies farthest from 50%, read from each sample's log,
and σ is the samples' standard deviation.

| corner | div3 mean | σ | min–max | mean ± 3σ (duty3) | pins mean | σ | mean ± 3σ (pin_duty) | clock (mVppd) |
|---|---|---|---|---|---|---|---|---|
| tt −40 °C | 49.90% | 0.44% | 49.23–50.79% | 48.58–51.23%, met | 49.77% | 0.54% | 48.14–51.40% | 615–624 |
| tt 125 °C | 50.13% | 0.65% | 49.07–51.56% | 48.17–52.08% | 50.05% | 0.97% | 47.14–52.95% | 598–614 |
| ss −40 °C | 49.76% | 0.54% | 48.98–50.80% | 48.15–51.37% | 49.56% | 0.68% | 47.52–51.60% | 599–615 |
| ss 125 °C | 50.02% | 0.80% | 48.74–51.68% | 47.62–52.42% | 49.94% | 1.26% | 46.16–53.73% | 574–600 |
| ff −40 °C | 49.95% | 0.36% | 49.38–50.68% | 48.87–51.03%, met | 49.85% | 0.44% | 48.54–51.16%, met | 625–630 |
| ff 125 °C | 50.15% | 0.54% | 49.26–51.37% | 48.54–51.76% | 50.09% | 0.75% | 47.84–52.34% | 614–623 |

Row duty3 is met at tt and ff at −40 °C and missed at the four other points, by up to 0.92% at
ss 125 °C. Every single sample lies within 48.74–51.68%. Hot, σ is 0.54–0.80% against 0.36–0.54%
cold. Three attempts are recorded: the e2 repairs on the schematic (section "Duty under
mismatch"), the buffer's tails split and the layout's shorter edge-setting nets (the notes
"div3: duty on the extraction, and the clock's share" and "div3 layout"). At ss 125 °C the
extraction with the buffer's tails split gave σ 0.93% on the first drawing, the second drawing
0.65% with the tails as before and 0.80% with them split; 20 samples know σ only to about −24%
and +46%, and the split tails draw new offsets, so these three do not rank the changes.

### Duty under mismatch

We ran `signoff sim signoff/fumarole.toml duty --corner ss --samples 20 -j 2 --out
build/signoff/duty_ss`, and the same for tt and ff, on commit db6c34d (the e2 cell on its
schematic, with its estimated wire loads). Each run covers the rows' two temperatures. σ is the
samples' standard deviation, as signoff takes it, and with 20 samples it is known only to about
−24% and +46%. Each figure is the one of the three frequencies farthest from 50%.

| corner | runs | div3 mean | σ | min–max | mean ± 3σ | pins mean | σ | min–max | mean ± 3σ | clock (mVppd) | div3 current |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt −40 °C | 20/20 | 49.94% | 0.42% | 49.20–50.67% | 48.70–51.19% | 49.91% | 0.60% | 48.72–50.89% | 48.10–51.72% | 618–626 | 5.13 mA |
| tt 125 °C | 20/20 | 49.99% | 0.58% | 48.89–51.04% | 48.23–51.74% | 50.00% | 0.92% | 48.23–51.47% | 47.24–52.76% | 602–617 | 5.26 mA |
| ss −40 °C | 20/20 | 49.88% | 0.50% | 48.95–50.73% | 48.39–51.38% | 49.82% | 0.73% | 48.39–51.04% | 47.63–52.02% | 604–618 | 4.59 mA |
| ss 125 °C | 20/20 | 49.95% | 0.68% | 48.64–51.20% | 47.90–52.00% | 49.96% | 1.13% | 47.78–51.79% | 46.56–53.37% | 586–605 | 4.67 mA |
| ff −40 °C | 20/20 | 49.99% | 0.34% | 49.39–50.56% | 48.98–51.00% | 49.97% | 0.49% | 48.98–50.74% | 48.51–51.43% | 626–630 | 5.77 mA |
| ff 125 °C | 20/20 | 50.03% | 0.49% | 49.13–50.92% | 48.57–51.49% | 50.05% | 0.74% | 48.63–51.23% | 47.84–52.27% | 617–624 | 5.98 mA |

Row duty3 (mean ± 3σ at div3 within 48.5–51.5%) is met at tt −40 °C, ff −40 °C and ff 125 °C,
and missed at ss −40 °C (48.39% low), tt 125 °C (48.23%) and ss 125 °C (47.90–52.00%). Every
single sample lies within 48.64–51.20%. The architecture's target of 50 ± 0.5% at 3σ is met
nowhere. The pins, which the ADC sees, meet 50 ± 1.5% at 3σ only at ff −40 °C.

The clock sets a large share of it. Mismatch moves the clock's own duty at div3's input, by σ
0.60% (ff −40 °C) to 1.01% (ss 125 °C), and div3's duty follows it with a slope of 0.45–0.49
(correlation 0.74–0.81, at 8.0 GHz). The devices on those lines are the buffer copy's followers
and tails and the input pairs of cml_div2 #1 and div3; which of them dominates was not separated.
With that share taken out, div3 and its loads give σ 0.20% (ff −40 °C) to 0.47% (ss 125 °C). The
hand bench of the note "div3: mismatch repairs tried on copies of the cell" drove e2 from ideal
sources and found σ 0.36% at ss 125 °C, which agrees with this within 20 samples' uncertainty.
The buffer and the dividers' inputs are the same devices in the IP, so the row must be met with
them. outbuf adds σ 0.19% (ff −40 °C) to 0.51% (ss 125 °C) between div3's output and the pins.

Next steps, not yet tried:

- find which devices on the clock lines move the clock's duty, then build the buffer's followers
  and tails as parallel instances (the oscillator's cell);
- the data pairs of slave A and master B as two instances each;
- outbuf's select and driver pairs as parallel instances (design review C13);
- a start for the duty run's operating point that needs no retry at 125 °C.

### Before the repairs

These figures are for the cell before the mismatch repairs (commit db1a565), measured on the hand
bench of the note "div3: duty cycle of the 50% divide-by-3" with ideal sine sources, which also
records the two earlier versions of the OR and the delay latch.

| condition | tt | ss | ff |
|---|---|---|---|
| differential OR untrimmed, 8 GHz, 300 mVppd | 49.78% | 49.80% | 49.82% |
| trimmed, no mismatch, 7.84–8.16 GHz, 300 and 600 mVppd | 49.98–50.00% | 50.03–50.06% | 49.99–50.01% |
| trimmed, the kit's mismatch models, 8 GHz, 300 mVppd (σ) | 0.47% | 0.73% | 0.27% |

The mismatch runs of that cell are in the note "div3: duty cycle under mismatch".
