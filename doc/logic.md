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
| rtl/logic_count.sv | count window: fbgate's latch, the fb_q counter and the frozen state bits |
| rtl/logic_watchdog.sv | reference watchdog on fb_q, cleared by clk_q |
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
| preset | out | pulls vctrl towards vset |
| divrst | out | dividers in reset; retime releases them on a reference edge |
| fbgate | out | fb into the fb/4 divider; high in reset, low only while a count is read, and out of reset it moves only while fb is low |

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

**Cold start.** After rst_n, en_bias rises and the logic waits 10 clk_q cycles (157 ns at
255 MHz), against the bias cell's settling to 1% in 130 ns at worst (doc/bias.md). Then the
oscillator, dividers, vwin, output path and pump come on with preset, which pulls vctrl towards
vset, and after 20 cycles (0.3 µs) the search begins.

**Band search.** Preset pulls vctrl towards vset for 16 cycles before the first count. It is slow
and does not reach vset in that time. From 0 V at power-up it leaves vctrl near 0 V at tt and ff, so
the first search counts at the vctrl it finds, and the close and the band step after it recover.
Four successive-approximation decisions from code 8 follow, over windows of 32, 64, 128 and 128
clk_q cycles (times the window scale). Each window opens at least 2 cycles (31 ns at 255 MHz) after
its band change, since the vco bench reads a settled frequency from 16 ns runs at every code
(doc/vco.md). A bit is kept while the oscillator counts fast. A redundant decision follows between
the chosen code and its neighbour on the side the count points to, each counted over 128 cycles (the
last trial's count is reused when it was the chosen code). The nearer one is kept. If even that one
is more than 6 counts in 512 (1.2%) off, no band reaches the target and the logic parks in its
failed state. Otherwise preset falls and the loop closes.

**Count.** A window counts fb edges at full resolution. fbgate stops fb ahead of the fb/4
divider for one clk_q cycle before and one after each window, so the fb_q counter and the
divider's bits are frozen then and can be read in clk_q's domain. The logic takes the difference
of the two reads (four counts for each fb_q rise, corrected by the bits' phase), so neither needs
a reset. Between windows fbgate stays high, so fb_q runs for the watchdog. fbgate is requested in
clk_q's domain and passed by a latch that is open while fb is low, because the count gate in the
core is a plain AND and the divider must see only whole fb pulses. While rst_sync_n is low (from
rst_n's fall to the second clk_q edge after its release) the latch is set and fbgate is high. Then
the latch holds that level until fb first falls after the dividers' release, since fb, the fb
stage's qb, stays high while the dividers are in reset. A window of N clk_q cycles expects 4N
edges.

**Close and lock.** 64 cycles (1 µs) after the close, a vctrl outside the window steps the band
once towards it. Lock then needs 4 fine windows of 256 cycles in a row with the count within the
lock tolerance (1 count in 1024) and vwin inside throughout. After a wake with recal clear one
such window is enough, because the band and vctrl were held. Eight windows without lock, or vwin
outside during two windows in a row, is a failed acquisition: the band steps once (towards
the window, or against the count's sign), and a second failure runs the search again. When the
second search since the last lock fails too, the logic parks in its failed state.

**Loss of lock.** Once locked, only the fine count declares loss of lock: a window off by more
than the loss tolerance (2 counts) drops lock. With vwin inside, the loop re-acquires on the same
band, since a short gap in the reference or a lost fb pulse spoils one window on a band that is
right. With vwin outside, the band steps once towards the window. The acquisition above then
relocks, steps or searches. A vwin excursion while locked raises recal and hops the band at once
only with hop_ok, so an ADC burst never sees the band move without it (design review case 2).
recal clears when the loop locks again.

**Failed state.** lock low, recal and cal_fail high, preset on (it does not hold vctrl at vset).
A new word applied, or a standby and wake, starts a new search.

**Reference watchdog.** Two flops on fb_q are cleared by clk_q's own levels, one while clk_q is
high and one while it is low. Whichever level clk_q stops at, one flop is set by the next fb_q
edge and seen set at the edge after, so en_cp and lock drop at once, 2 to 3 fb_q cycles after
clk_q's last edge, before DN has moved vctrl by 0.15 V. A running clk_q clears both flops between
any two fb_q edges as long as fb_q's period is longer than half of clk_q's (an oscillator below
15 GHz). The flag holds until clk_q's domain has seen it, and the sequencer then relocks on the
held band. With the reference missing, stby turns every enable off at once. Note that fb_q stops
while a count is read, so a reference that stops inside one of those two cycles of a window is
not seen (below).

**Standby.** stby holds the pump at once (asynchronously) unless recal is set. The sequencer then
takes the core down one clk_q cycle a step: pump, dividers into reset, oscillator with feedback
chain, vwin and output path, then bias. The clock gate closes once it has parked. With recal set
and the loop locked, the sequencer first steps the band once towards the window and relocks, then
powers down (design review case 1), so the wake needs no search. If stby falls during that
relock, the core stays on and lock rises at the end of the relock. A stby during a search sets
recal.

**Wake.** The clock gate opens when stby falls (two synchroniser flops). Bias, oscillator,
feedback chain, vwin and output path come on; after 20 cycles (0.3 µs) divrst falls on a clk_q
edge, and retime places the dividers' release on a reference edge. The pump follows one clk_q
cycle later. With recal clear, the loop relocks on the held band and lock rises after one good
fine window; with recal set, or before the first calibration, it searches.

## Clock domains

| clock | registers | in standby |
|---|---|---|
| clk_q | standby controller: 5 flops and the clock gate's latch | runs |
| gclk (clk_q gated) | sequencer, count window, watchdog handshake, shift chain's checked registers | stopped by the clock gate |
| fb, low phase | fbgate's latch (set while rst_sync_n is low) | stopped: dividers in reset |
| fbq | fb_q counter (12 bits), watchdog (2 flops cleared by clk_q's levels, its flag and 2 acknowledge flops) | stopped: dividers in reset |
| sclk, sload | chain, bit count, shadow word | idle unless the user shifts |

Yosys (`read_slang rtl/*.sv; synth -top fumarole_logic`, with the kit's typical Liberty read as
a library of cells) accepts the RTL: 252 flops, one latch and one sg13g2_lgcp_1. Its only
warning is ABC's "the network is combinational", which the RTL before these changes gave too.
Verilator's lint (`--lint-only -Wall`) finds nothing. The standby bench with this netlist, the
flow and its timing come later. The flow must carry these constraints:

- the count's reads of the frozen counter and bits are false paths from fbq, fbh and the fb_q
  counter into gclk;
- gate_open changes a flop delay after a clk_q edge, which near lock is just after fb rises and
  fbgate's latch has closed, so the latch's hold check against fb's rising edge must be met;
- clk_q clears the watchdog's two flops asynchronously, so their recovery and removal against fbq
  are not timed (either outcome of a race is safe).

## Bench

`make logic` (or `signoff sim signoff/fumarole.toml logic --corner tt`) runs benches/logic.py.
It compiles the RTL with tb/fumarole_tb.sv and tb/reset_tb.sv in Icarus and prints each case's
checks and the sum of failed checks as `failures = N`. The core is behavioural (tb/core_model.sv):
the reference and its /4, an oscillator whose frequency follows the band code and vctrl, the
retime flip-flop, fb from the oscillator, high while the dividers are in reset as the fb stage's
qb is, falling half a period before its first rise 2.8 ns after the release, the fb/4 divider behind
fbgate, vctrl settling towards the lock voltage with a 250 ns time constant when the pump runs
and towards vset on preset, a 3 mV/ns slew when only one PFD input toggles, and vwin with
hysteresis. The bench can leave out fb pulses, stop the reference, and open the loop with vctrl
fixed at the lock voltage of another reference. Its figures are in tb/core_params.sv with their sources (tt tables of the vco bench:
8.0 GHz at code 6 and 0.43 V, steps of 93 to 63 MHz, 205 MHz/V scaled with f³); the fitted model
will replace them.

| case | what is checked |
|---|---|
| cold start at 245, 250 and 255 MHz, at code 8's frequency and halfway between codes 6 and 7 | lock within 60 µs, the band nearest the target at vset (within one count of 512), no band step after the close, vctrl inside the window, the bias wait (at least 130 ns), windows of 32, 64, 128, 128, then 128 and 256 cycles, at least 30 ns from each band change to its search window, only the /3 path on |
| cold starts from 245 to 255 MHz in steps of 0.25 MHz | 41 closes, each on the right band with no band step in the 3 µs after it |
| open loop inside the window: vctrl fixed at the lock voltage of 250 MHz, reference at 250.5 MHz | lock never rises in 60 µs |
| no band reaches 290 or 215 MHz | cal_fail and recal rise, lock never does; 20 µs later still failed |
| failed calibration left by a word at 250 MHz | lock, flags cleared, right band |
| shift-in words while locked | a 20-bit word whose fields are valid, a 20-bit word with a bad lock field, a 22-bit word, two or no outputs, reserved scale, loss tolerance at the lock tolerance: all rejected with no change; /2, /6, /3 words applied with their enables; lock held throughout |
| reference stopped for 1 µs | pump held and lock low within 50 ns, vctrl held, relock only after four fine windows, same band, no search |
| reference gaps of 60 and 100 ns while locked | pump held within 50 ns of the last reference edge, vctrl moved less than 0.15 V, relock on the same band with no step or search |
| four fb pulses left out while locked | lock drops once with vctrl inside the window, relock on the same band with no step or search |
| stby with the reference missing | every enable off at once; wake and relock without a search |
| wrong band forced, then released | lock drops, forced band held; after release a search and lock in the right band |
| vctrl outside the window after the close | one band step, lock, no second search |
| drift out of the window, hop_ok clear | recal rises, lock and band held |
| standby with recal set | one step and relock before power-down, order of the enables, wake without a search |
| drift with hop_ok set | one hop within 1 µs of hi, relock on the next band, recal cleared |
| standby and wake, recal clear | pump held at once, power-down order, gated clock stopped, band and vctrl held, bias and oscillator ≥ 0.3 µs before the release, release on a clk_q edge, pump after it, relock without a search, lock within 5 µs of the wake |
| standby during the search | recal set; the wake searches and locks in the right band |
| stby for 5 µs while locked with recal set (drift, hop_ok clear), falling during the step and relock | band stepped once, en_vco and en_out never fall and divrst never rises, lock within 15 µs of the wake, recal cleared |
| whole run | no lock pulse shorter than 1 µs; fbgate moves only while fb is low, but in reset |
| reset test | every output known with rst_n asserted, at its release, 0.1, 0.3 and 5 µs later, and again after a second reset mid-search; fbgate high with the dividers in reset and fb high, with rst_n asserted, at its release, 0.1 µs later and in the second reset; the core off in reset |

`signoff sim signoff/fumarole.toml logic --corner tt` on 6735a2e gave `failures = 0` (160
checks in the bench, 12 in the reset test; 18 s of one core). No case is a listed miss. At
250 MHz the loop closed 11.2 µs after rst_n and lock rose at 28.8 µs, because the four fine
windows alone take 16.4 µs. After a wake with recal clear lock rose 4.6 µs after stby fell
(17.3 µs with four windows, rtl/ of dbc7a1e below). The watchdog held the pump 19.5 and 12.1 ns
after the last reference edge of the 60 and 100 ns gaps.

The same bench with the RTL before these changes (rtl/ of dbc7a1e) gave `failures = 10`:

| case | failed checks | what was seen |
|---|---|---|
| reference stopped for 1 µs | 1 | pump held 140 ns after the last edge |
| reference gap of 60 ns | 2 | pump not held, vctrl moved 0.174 V |
| reference gap of 100 ns | 3 | pump not held, vctrl moved 0.294 V, band stepped from 6 to 7 and relocked there |
| four fb pulses left out | 1 | band stepped on the loss of lock |
| standby and wake, recal clear | 1 | lock 17.3 µs after the wake |
| stby pulse during the step and relock | 2 | en_vco and en_out fell and divrst rose once, lock 30.6 µs after the wake |

Each of the slips below was applied to a scratch copy of 77444f2 and the bench run there. None
of them is kept in the tree.

| slip | failures | failing case |
|---|---|---|
| lock tolerance four times wider | 1 | open loop at 250.5 MHz locks |
| fine count left out of lock | 1 | open loop at 250.5 MHz locks |
| redundant neighbour decision ignored | 1 | 41 cold starts: one step after the close, ten on a wrong band 3 µs after it |
| words of 21 bits or fewer accepted | 2 | the valid 20-bit word is applied |
| tests/faults/logic_partial_word.patch (no length check) | 5 | 20- and 22-bit words applied, lock and band disturbed |

The planted fault tests/faults/logic_partial_word.patch applies to this RTL with `git apply`.

What the bench does not show: the RTL is simulated without delays, so metastability and the
timing of the fb and fb_q domains are the flow's to check; a reference that stops in one of the
two cycles of each window when fb_q is frozen for a read leaves clk_q stopped with the gate
closed, so the watchdog cannot fire and the pump rails vctrl (a missing-edge hold in the PFD
would close that case, and it is not built); the count gate is in the transistor core
(doc/dividers.md), but the logic has not yet read a count from it, because the IP level that
joins them comes with the model; the release's pairing of the first feedback edge with a
reference edge depends on retime and the divider's latency, which the model's relock case must
show.
