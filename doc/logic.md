# fumarole-clock: the logic

The logic (rtl/, synthesisable SystemVerilog, top module `fumarole_logic`) runs the analog core
of top/fumarole.sp from clk_q, the reference divided by four. It powers the core up, searches the
oscillator's band on a count of fb against clk_q, closes the loop, declares and loses lock on a
finer count, holds the pump when the reference disappears, and takes its settings from a serial
shift-in chain. Every register but the standby controller's sits behind the kit's clock gate
(sg13g2_lgcp_1), so the logic stops in standby with its band code and state held.

| file | block |
|---|---|
| rtl/fumarole_logic.sv | top: wiring, and the asynchronous actions of rst_n and stby on the enables |
| rtl/logic_standby.sv | standby controller: reset and stby synchronisers, the clock gate (5 flops, ungated) |
| rtl/logic_sequencer.sv | start-up, band search, close and lock, loss of lock, recal, standby and wake |
| rtl/logic_count.sv | count window: fbgate, the fb_q counter and the frozen state bits |
| rtl/logic_watchdog.sv | reference watchdog on fb |
| rtl/logic_shift.sv | shift chain, its load strobe and the checked working registers |

## Ports

| port | dir | meaning |
|---|---|---|
| rst_n | in | asynchronous reset, active low: turns the core off at once; released in step with clk_q |
| stby | in | asynchronous standby request (below) |
| sclk sdi sload | in | shift chain: sdi taken on sclk's rising edge, most significant bit first; sload's rising edge loads the word |
| lock | out | loop locked (fine count and vwin) |
| recal | out | vctrl left the window while locked, or calibration failed; a band step or search is due |
| cal_fail | out | no band reaches the target (search out of reach, or a second search without lock) |
| word_error | out | the last word loaded was rejected; cleared by the next word applied |
| clk_q | in | ref/4 from the core |
| fb fbh fbq | in | feedback (fvco/32) and the fb/4 divider's two state bits |
| lo hi | in | vwin: vctrl below vlo, above vhi |
| b3..b0 | out | band code (b3 most significant; a higher code is a lower frequency) |
| sel2 sel3 sel6 | out | output select, one-hot |
| trim2..trim0 | out | pump current trim |
| en_bias en_vco en_div en_div3 en_div6 en_out en_cp en_vwin en_mon | out | enables; en_cp low holds vctrl |
| preset | out | vctrl to vset |
| divrst | out | dividers in reset; retime releases them on a reference edge |
| fbgate | out | fb into the fb/4 divider; it moves only on fb's falling edge |

fbgate and en_mon are ports of top/fumarole.sp (the count gate in top/fbdiv.sp, the vctrl test
point). en_div6 has no port, and cal_fail and word_error are not among the IP's pins;
signoff/pending lists both (`logic-ports`, `div6-gating`).

## Shift word

A word has exactly 21 bits. sload's rising edge catches the chain and its bit count in a
shadow register, a Gray-coded load count crosses into clk_q's domain through a synchroniser,
and the word is checked there. A word of another length, or one that breaks a rule below, is
rejected: word_error rises and no working register changes. sload must come while sclk is idle.
A word loaded in standby is applied at the wake.

| bits | field | reset | rule |
|---|---|---|---|
| 20:17 | band override code | 0 | |
| 16 | band override enable | 0 | with it the band is forced: no search and no step |
| 15:13 | icp trim (trim2 trim1 trim0) | 100 (1.0×) | |
| 12:10 | output select (sel6 sel3 sel2) | 010 (/3) | exactly one bit set |
| 9 | output buffer on | 1 | |
| 8 | vctrl_mon on | 0 | |
| 7 | hop_ok | 0 | |
| 6:5 | search window scale (×1, ×2, ×4) | 0 | 3 is reserved |
| 4:3 | lock tolerance (counts) | 1 | not 0 |
| 2:0 | loss tolerance (counts) | 2 | above the lock tolerance |

The output path follows the select: en_div3 is on for /3 and /6, en_div6 for /6 alone, and
en_out with bit 9. The feedback chain's /2 runs in every mode.

## Modes

**Cold start.** After rst_n, en_bias rises and the logic waits 64 clk_q cycles (1 µs at 255 MHz).
Then the oscillator, dividers, vwin, output path and pump come on with preset, so vctrl goes to
vset, and after 20 cycles (0.3 µs) the search begins.

**Band search.** Four successive-approximation decisions from code 8, over windows of 32, 64,
128 and 128 clk_q cycles (times the window scale), each 16 cycles (0.25 µs) after its band change.
A bit is kept while the oscillator counts fast. A redundant decision follows between the chosen
code and its neighbour on the side the count points to, each counted over 128 cycles (the last
trial's count is reused when it was the chosen code). The nearer one is kept. If even that one is
more than 6 counts in 512 (1.2%) off, no band reaches the target and the logic parks in its
failed state. Otherwise preset falls and the loop closes.

**Count.** A window counts fb edges at full resolution. fbgate stops fb ahead of the fb/4
divider, so between windows the fb_q counter and the divider's bits are frozen and can be read in
clk_q's domain. The logic reads both before and after each window and takes the difference
(four counts for each fb_q rise, corrected by the bits' phase), so neither needs a reset.
fbgate is requested in clk_q's domain and moved by two flops on fb's falling edge, so the divider
sees only whole fb pulses. A window of N clk_q cycles expects 4N edges.

**Close and lock.** 64 cycles (1 µs) after the close, a vctrl outside the window steps the band
once towards it. Lock then needs 4 fine windows of 256 cycles in a row with the count within the
lock tolerance (1 count in 1024) and vwin inside throughout. Eight windows without lock, or vwin
outside during two windows in a row, is a failed acquisition: the band steps once (towards
the window, or against the count's sign), and a second failure runs the search again. When the
second search since the last lock fails too, the logic parks in its failed state.

**Loss of lock.** Once locked, only the fine count declares loss of lock: a window off by more
than the loss tolerance (2 counts) drops lock and steps the band once against the count's sign;
the acquisition above then relocks or searches. A vwin excursion while locked raises recal and
hops the band at once only with hop_ok, so an ADC burst never sees the band move without it
(design review case 2). recal clears when the loop locks again.

**Failed state.** lock low, recal and cal_fail high, vctrl held at vset by preset. A new word
applied, or a standby and wake, starts a new search.

**Reference watchdog.** A 5-bit counter on fb is cleared by each clk_q cycle (a toggle
synchronised into fb's domain). 32 fb cycles (8 fb_q cycles) without one drop en_cp and lock at
once, in fb's domain. The flag holds until clk_q's domain has seen it; the sequencer then relocks
on the held band. The counter runs on fb, not on fb_q, because fbgate stops fb_q between count
windows. With the reference missing, stby turns every enable off at once.

**Standby.** stby holds the pump at once (asynchronously) unless recal is set. The sequencer then
takes the core down one clk_q cycle a step: pump, dividers into reset, oscillator with feedback
chain, vwin and output path, then bias. The clock gate closes once it has parked. With recal set
and the loop locked, the sequencer first steps the band once towards the window and relocks, then
powers down (design review case 1), so the wake needs no search. A stby during a search sets recal.

**Wake.** The clock gate opens when stby falls (two synchroniser flops). Bias, oscillator,
feedback chain, vwin and output path come on; after 20 cycles (0.3 µs) divrst falls on a clk_q
edge, and retime places the dividers' release on a reference edge. The pump follows one clk_q
cycle later. With recal clear, the loop relocks on the held band through the fine windows; with
recal set, or before the first calibration, it searches.

## Clock domains

| clock | registers | in standby |
|---|---|---|
| clk_q | standby controller: 5 flops and the clock gate's latch | runs |
| gclk (clk_q gated) | sequencer, count window, watchdog handshake, shift chain's checked registers | stopped by the clock gate |
| fb, falling edge | fbgate synchroniser (2 flops) | stopped: dividers in reset |
| fb, rising edge | watchdog (11 flops) | stopped: dividers in reset |
| fbq | fb_q counter (12 bits) | stopped: dividers in reset |
| sclk, sload | chain, bit count, shadow word | idle unless the user shifts |

Yosys (`read_slang rtl/*.sv; synth -top fumarole_logic`, with the kit's typical Liberty read as
a library of cells) accepts the RTL without warnings: 260 flops and one sg13g2_lgcp_1.
Verilator's lint (`--lint-only -Wall`) finds nothing. The
standby bench with this netlist, the flow and its timing come later. The count's reads of the
frozen counter and bits, and the 250 MHz fb domains, are constraints the flow must carry.

## Bench

`make logic` (or `signoff sim signoff/fumarole.toml logic --corner tt`) runs benches/logic.py.
It compiles the RTL with tb/fumarole_tb.sv and tb/reset_tb.sv in Icarus and prints each case's
checks and the sum of failed checks as `failures = N`. The core is behavioural (tb/core_model.sv):
the reference and its /4, an oscillator whose frequency follows the band code and vctrl, the
retime flip-flop, fb from the oscillator through a 2.8 ns release latency, the fb/4 divider behind
fbgate, vctrl settling towards the lock voltage with a 250 ns time constant when the pump runs
and towards vset on preset, a 3 mV/ns slew when only one PFD input toggles, and vwin with
hysteresis. Its figures are in tb/core_params.sv with their sources (tt tables of the vco bench:
8.0 GHz at code 6 and 0.43 V, steps of 93 to 63 MHz, 205 MHz/V scaled with f³); the fitted model
will replace them.

| case | what is checked |
|---|---|
| cold start at 245, 250 and 255 MHz, at code 8's frequency and halfway between codes 6 and 7 | lock within 60 µs, the band nearest the target at vset (within one count of 512), vctrl inside the window, the 1 µs bias wait, windows of 32, 64, 128, 128, then 128 and 256 cycles, 0.25 µs before each search window, only the /3 path on |
| no band reaches 290 or 215 MHz | cal_fail and recal rise, lock never does; 20 µs later still failed |
| failed calibration left by a word at 250 MHz | lock, flags cleared, right band |
| shift-in words while locked | 20- and 22-bit words, two or no outputs, reserved scale, loss tolerance at the lock tolerance: all rejected with no change; /2, /6, /3 words applied with their enables; lock held throughout |
| reference stopped for 1 µs | pump held and lock low within 200 ns, vctrl held, relock only after four fine windows, same band, no search |
| stby with the reference missing | every enable off at once; wake and relock without a search |
| wrong band forced, then released | lock drops, forced band held; after release a search and lock in the right band |
| vctrl outside the window after the close | one band step, lock, no second search |
| drift out of the window, hop_ok clear | recal rises, lock and band held |
| standby with recal set | one step and relock before power-down, order of the enables, wake without a search |
| drift with hop_ok set | one hop within 1 µs of hi, relock on the next band, recal cleared |
| standby and wake, recal clear | pump held at once, power-down order, gated clock stopped, band and vctrl held, bias and oscillator ≥ 0.3 µs before the release, release on a clk_q edge, pump after it, relock without a search |
| standby during the search | recal set; the wake searches and locks in the right band |
| whole run | no lock pulse shorter than 1 µs |
| reset test | every output known with rst_n asserted, at its release, 0.3 and 5 µs later, and again after a second reset mid-search; the core off in reset |

Run `signoff sim signoff/fumarole.toml logic --corner tt` on this tree: `failures = 0` (132
checks in the bench, 7 in the reset test; about 25 s of one core). No case is a listed miss. At
250 MHz the loop closed 13.8 µs after rst_n and lock rose at 31.7 µs: the four fine windows
alone take 16.4 µs. The model's cold start (coldstart row) will measure the phase error.

The planted fault tests/faults/logic_partial_word.patch lets a word of any length through; on a
copy with it applied the bench reported `failures = 3`.

What the bench does not show: the RTL is simulated without delays, so metastability and the
timing of the fb domains are the flow's to check; the count gate is in the transistor core
(doc/dividers.md), but the logic has not yet read a count from it, because the IP level that
joins them comes with the model; the release's pairing of the first feedback edge with a
reference edge depends on retime and the divider's latency, which the model's relock case must
show.
