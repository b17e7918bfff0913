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

Every tail is one CML unit, an npn13G2 Nx=1 with an rppd w=1u l=0.5u emitter resistor. With the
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

The cell carries no wire loads of its own. Every bench simulates the extraction of its layout.

## Layout

layout/div3.py draws the cell from the kit's own PCells (npn13G2, rppd, cmim, nmosHV, pmosHV,
ptap1, ntap1) into build/gds/div3.gds, with every wire placed by the script. `make layout` draws
it, runs `signoff run signoff/div3.toml` and writes the extraction to build/extracted/div3.spice.
The script reads the flat device list from cells/div3.sp and stops if a device has no place.

The devices stand in seven rows. Between two rows runs a channel of Metal3 tracks, one track a
net. A terminal reaches its track on Metal2 when it goes up and on Metal4 when it goes down, and a
net that uses more than one channel is joined by one vertical Metal5 strap. vcc and gnd have 2 µm
tracks and straps.

| row, bottom up | devices |
|---|---|
| 0 | master A, the substrate tap |
| 1 | slave A |
| 2 | the OR, master B's emitter resistor |
| 3 | master B, the four vref resistors (turned along x), the two MIMs on mb |
| 4 | slave B, the NOR |
| 5 | the output followers, the enable and tail-base switches |
| 6 | the MIMs on vbl and vref |

Slave A, the OR and master B are stacked so that QA and mb each take two channels and one strap,
with the vref resistors and mb's MIMs on channel 3, which both reach. Every HBT is its own
instance, so the extraction keeps parallel devices apart. The tails of slave A, the OR and
master B return on the single ground track of channel 2, which meets the block's ground strap at
one place, and the substrate has one tap.

The lighter side of each matched net gets extra track length (TRIM in the script), set from the
extraction. Each net's capacitance to ground and to every other net, from build/extracted/div3.spice
by `python3 layout/caps.py`:

| net | p side (fF) | n side (fF) |
|---|---|---|
| qa | 35.26 | 35.04 |
| mb | 35.16 | 35.14 |
| or | 49.91 | 49.82 |
| out | 10.87 | 10.77 |
| in | 28.10 | 28.06 |

QA and mb lie within 0.22 fF of each other, inside the 0.5 fF that design review C11 allows.

The two MIMs on mb are 1.16 µm squares, because the kit's least MIM area is 1.3 µm² (rule MIM.f)
and the schematic's former 1.14 µm square has 1.2996 µm².

From `signoff run -j 1 signoff/div3.toml` on the cell, script and configuration of commit a4f28c8
(8.7 CPU minutes, 8 min 46 s of wall time, SIGNOFF PASS):

| figure | value |
|---|---|
| size | 121.5 × 158.4 µm |
| area (div3.area_um2) | 19,245 µm² |
| wiring capacitance (div3.wiring_fF) | 627.3 fF, against 134 fF of estimated wire loads in the schematic before |
| DRC, the kit's KLayout deck | no violation (density and antenna rules not run) |
| LVS | 96 devices (parallel ones merged) and 8 ports match |
| fault div3_or_via (one OR collector's via left out) | caught by LVS |

The div3_range bench finds the highest input frequency that the extraction divides by exactly 3.
It drives a 300 mVppd sine through 50 Ω and 20 fF a side, with the bias cell live and the output
buffer's /3 input (selected) and cml_div2 #5 as loads. It tries 9 GHz, then 15 GHz, then halves
the interval three times, so the figure is the last frequency that passed (0.375 GHz resolution).

| div3_fmax (GHz) | tt | ss | ff |
|---|---|---|---|
| −40 °C | 12.75 | 11.25 | 15.0 (the search's top) |
| 125 °C | 11.25 | 9.75 | 13.5 |

The row needs at least 9 GHz at every corner. Above the range the counter slips, and periods of
2, 4 or 5 input cycles were seen.

## Measured figures

The duty was measured on the hand bench of doc/notes/div3-duty.md (not the signoff bench), which
also records the two earlier versions of the OR and the delay latch. These figures belong to the
schematic of commit db1a565, with single instances and estimated wire loads, not to the cell as
drawn.

| condition | tt | ss | ff |
|---|---|---|---|
| differential OR untrimmed, 8 GHz, 300 mVppd | 49.78% | 49.80% | 49.82% |
| trimmed, no mismatch, 7.84–8.16 GHz, 300 and 600 mVppd | 49.98–50.00% | 50.03–50.06% | 49.99–50.01% |
| trimmed, the kit's mismatch models, 8 GHz, 300 mVppd (σ) | 0.47% | 0.73% | 0.27% |

The mismatch runs and their open question are in doc/notes/div3-mismatch.md.
