fumarole-clock: design review table
===================================

Each row is a failing case found by a review of the plan (R1-R12, and cases 1-4 of its second
reading), of the first transistor loop (L1-L14), of the corners and the model (C1-C17) or of the
oscillator, the chain and the restart (D1-D15), or after them (F1-F2). The
fix is what the design now does, or the reason there is none yet; the test or run is where the
case is checked, with its figure. Rows that are not closed stand in ``signoff/pending`` under
the key given. Severity: *high* breaks a binding row or lock, *medium* a margin, goal or the CI
budget, *low* a report or a test.

"cp", "pfdcp", "divider", "outbuf", "logic", "settle", "cycles", "model", "spur", "vco" and
"loop" are the benches of ``signoff/fumarole.toml``. A bench's figure comes from the CI rehearsal
of 25a8658 (``.ci/run`` on a clean clone of that commit, every bench at its corners) unless the
row names another run, such as ``signoff sim ... BENCH --corner C`` on a named commit. Hand decks
are named as such.

The plan
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - The band search decides on count quantisation: at 7.92 GHz the first window's +-1 count
       is +-3.1%, and a wrong first decision ends beyond a band's reach.
     - high
     - Full-resolution count (fb_q counter and the fb/4 divider's two state bits, frozen),
       four decisions and a redundant neighbour decision, one band step after lock if vwin
       says so.
     - logic bench: cold starts at 245, 250 and 255 MHz, at a trial code's frequency and between
       two codes, 0 failures. Model bench: the cold start with the logic co-simulated picks
       the band nearest at vset at 245, 250 and 255 MHz at tt, ss and ff (model bench on
       00c9eef); coldstart_us 15.44 / 15.83 / 14.67 at tt / ss / ff (stretch row of 15 us;
       doc/model.md).
   * - R2
     - Lock and loss of lock are blind to a loop one band short (1% error reads neither
       locked nor lost).
     - high
     - Lock on the fine count (1 in 1024, 4 windows) with vwin inside; loss on the fine count,
       then a relock on the same band while vwin reads inside, else one band step, then a search.
     - logic bench: forced wrong band, drift, an open loop inside the window at 250.5 MHz that
       never locks, and four fb pulses left out, 0 failures. The model's cases are not built
       (``review-R2``).
   * - R3
     - The loop gain's spread overfills 1.5-3 MHz (a beta-multiplier Icp moves Icp R by
       x0.69 to x1.5 over temperature).
     - high
     - Icp = Vref/R from an HBT reference with the filter's rppd; varactor in staggered slices.
     - Bias hand sweeps: 10 Icp R = 1.259-1.304 V over every corner and -40 to 125 C. The
       bandwidth and phase_margin rows: model bench (``fumarole:spec:bandwidth`` where not met).
       The pump's current over icp_ref: cp bench, row cp_current (9.92-10.10 units of 10), which
       also catches the planted trim-weight fault.
   * - R4
     - CML swing follows the beta multiplier over temperature (outbuf 320 mVppd at ff -40 C).
     - high
     - Replica swing control in the bias cell.
     - vco_swing at -40 and 125 C at every corner (vco bench); out_swing 468-628 mVppd at every
       corner (outbuf); divider_range 14 GHz at every corner (divider). duty3 waits for the
       drawn divide-by-3 (``review-R4``).
   * - R5
     - Standby keeps the logic clocked: 0.2-0.3 mW of idle flops against 0.3 mW.
     - high
     - The kit's clock gate stops every register but the standby controller (5 flops).
     - logic bench checks that the gated clock stops. The standby bench with the synthesised
       netlist comes with the flow (``review-R5``).
   * - R6
     - A missing reference freezes the logic with lock high and dn on.
     - high
     - Watchdog on fb_q, cleared by clk_q's levels, holds the pump 2 to 3 fb_q cycles after
       clk_q's last edge; stby and rst_n act on the enables at once.
     - logic bench: ref stopped 1 us, pump held 21 ns after the last edge; gaps of 60 and 100 ns
       held after 19.5 and 12.1 ns. A reference that stops while a count is read is not seen,
       and the model's case is not built (``review-R6``).
   * - R7
     - Transistor loop runs do not fit CI.
     - medium
     - Every transistor loop deck starts locked; lock at every corner by the settle and cycles
       benches; the cost recorded.
     - README, Run time: cost a point, bench times and the whole CI run (``run-time`` while the
       budget is missed).
   * - R8
     - The model's time step and gains cannot meet 20% agreement.
     - high
     - 100 ps step, interpolated crossings in both decks (fb from the phase node on the
       transistor side), the model's band table and pump gain from the transistor side's own
       oscillator runs and fb driver, tables per band and vctrl.
     - phase_step bench (row model_agreement): diff_pct 8.17% / 17.64% / 7.19% at tt / ss / ff
       with the transistor deck at 12.5 ps (limit 20; ``signoff sim`` at each corner after
       25a8658); 21.12% at ff at the former 25 ps step (doc/phase_step.md).
   * - R9
     - A loop calibrated cold rails hot: 0.12 V of headroom at the worst corner.
     - high
     - vwin sets recal while locked; a band step under hop_ok, else a search at the next wake.
     - logic bench drift cases with hop_ok clear and set. The model's cold-hot case is not built
       (``review-R9``).
   * - R10
     - The band plan's coverage and overlap numbers contradict.
     - medium
     - 1.0% steps, 7.40-8.78 GHz at tt.
     - vco bench: band_low, band_high, band_overlap at every corner and temperature, met.
   * - R11
     - The pump's noise is taken in the wrong state (on-state .noise overstates it 5.2x).
     - medium
     - Weight the on-state spectrum by the measured on-time.
     - noise bench (model/budget.py) with the on state weighted by the reset pulse, 0.0539 of the
       period at ss. The pump's share is 0.424 ps against 1.825 unweighted, and jitter 0.574 ps at
       ss, met (doc/noise.md). tests/test_budget.py gates white noise at known duties.
   * - R12
     - The plan's start values misstated unity gain, margin and bandwidth.
     - low
     - The plan states 1.40 MHz, 62.4 deg, 2.11 MHz.
     - tests/test_loop_design.py against model/loop_design.py, passing.
   * - Case 1
     - A wake with recal set would run a full search and miss the 3 us relock.
     - high
     - With recal set, stby first steps the band once and relocks; a wake never searches. A wake
       during that relock keeps the core on.
     - logic bench cases "standby with recal set" and "stby pulse of 5 us during the step and
       relock before standby". The relock bench's case is not built (``case-1-wake-recal``).
   * - Case 2
     - Loss of lock would hop the band mid-burst against hop_ok.
     - high
     - Once locked only the fine count drops lock, and a loss with vwin inside relocks on the
       same band; vwin raises recal and hops only under hop_ok.
     - logic bench drift cases, reference gaps and four fb pulses left out. The same case on the
       model is not built (``case-2-hop-mid-burst``).
   * - Case 3
     - The vwin window (0.50 V) is narrower than the largest band step (0.525 V).
     - high
     - vlo 0.29 V, vhi 0.91 V (0.62 V); the vco bench prints band_step_v_max.
     - vco bench: largest step 0.375-0.539 V over every corner and temperature, closed.
   * - Case 4
     - The fine count cannot be frozen coherently: the fb/4 bits keep running.
     - high
     - fb gated ahead of the fb/4 stages; counter and bits read stopped.
     - The logic drives fbgate and reads frozen values (logic bench). top/fbdiv.sp gates fb into
       the fb/4 stages and fbgate is a port of top/fumarole.sp: make count-gate at tt holds fbh
       and fbq over three gated fb cycles and resumes three counts behind, with fb's edge into
       the pfd moved by at most 2.4 fs (doc/dividers.md). The logic reading the transistor core and
       the model's count are not built (``case-4-count-freeze``).

The first loop
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - L1
     - fb's 156 ps edge set a -35 ps static offset, which failed lock_freq; 70 ps of spread
       over corners.
     - high
     - Equal two-inverter buffers on ref and fb inside the pfd; fb from the first TSPC's qb at
       4x (46 ps edge); the loop bench starts at its own offset.
     - pfdcp: offset_ps -2.84 at tt, -0.17 at ss, +2.52 at ff (goal +-5 ps;
       doc/notes/pfd-static-offset.md, pfd-gain.md). lock_freq 9.07 ppm at tt (loop bench).
   * - L2
     - Enabling the pump kicked its own bias: -31 fC on the first edge, vctrl +45/-30 mV.
     - high
     - Amplifiers on iamp_ref; sources kept on and steered to the dummy node in hold; a
       standby sense for the hold pulls.
     - cp bench: first-cycle change 0.68 / 1.27 / 0.36 fC at tt / ss / ff (goal 2 fC). Hold
       leakage at 125 C, hand DC sweeps: 0.91 nA at most (doc/cp.md).
   * - L3
     - The PFD and pump's gain near zero error is 1.5x Icp, so the bandwidth sits at the top of
       its row.
     - high
     - A faster output chain in each flop (y's stack, P3 and the first inverter wider) and a
       reset that outlasts it, so a flop that has just fired releases with one that waited; 2 fF
       on fbk keeps the offset centred (doc/notes/pfd-gain.md). The model takes the measured
       slope.
     - pfdcp: gain_ratio 1.019 / 1.087 / 1.075 at tt / ss / ff over the pump's DC current in a
       fixed window about the zero (goal 1.0-1.2, CI rehearsal of 972015c); 1.136 / 1.087 /
       1.209 with the earlier window (design review C14), 1.342 / 1.349 / 1.268 before the
       repair. The model bench's bandwidth moved from 2.28-2.9986 MHz (CI run of d647dd4) to
       1.82-2.22 MHz (CI rehearsal of 972015c).
   * - L4
     - The replica loop was under-damped: 31.5 deg at ss, 36% overshoot.
     - medium
     - Miller capacitor 2 pF with 10 kOhm in series.
     - cp bench: overshoot 0.03% / 0.11% / 8.2% at most at tt / ss / ff (goal 13%).
   * - L5
     - The off bank switches see 0.80-1.94 V against 1.32 V of rating.
     - medium
     - The bank's levels come from an rppd ladder off vdd, cut by en: off at vdd/2, on at about
       0.1 V (design review C8).
     - vco bench at tt, ss and ff, -40 and 125 C: switch_v_max 1.14-1.26 V, met (the on bit's gate
       against its bulk; runs on branch wt/vcocell, doc/vco.md).
   * - L6
     - The oscillator's amplitude is unregulated: loop gain 1.57 at ss, hard saturation at ff.
     - medium
     - A 16-unit tail whose base an amplitude loop sets (peak detector on the bases, amplifier
       on the tail's reference), k of 0.44, and rce of 50 ohm under the pair (design review C8).
       The pair's bases sit at 0.84 vcc, the buffer's followers are coupled from them and biased
       at 0.92 vcc, and the set point falls with temperature (design review D1, D2).
     - vco bench, every point at its own rest (design review D3): vce_min 0.465-0.639 V (least
       at ff 125 C, code 0, 0.25 V), startup_gain 2.30 at ss 125 C, tail_vce_max at most
       1.435 V, met at tt, ss and ff, -40 and 125 C (``signoff sim ... vco --corner C --at
       temp=T`` on 8201cb3; doc/notes/vco-pair-vce.md).
   * - L7
     - Unselected outputs fed through the select: 3.7 ps p-p at the pins.
     - medium
     - /6 gated unless selected, div3 off in /2 mode, twin pairs neutralise the select.
     - outbuf: edge_err 0.004-0.079 ps at tt, ss and ff (goal 0.5 ps).
   * - L8
     - fb's edges alternated by +-2.3-2.85 ps with the next TSPC's state.
     - medium
     - fb from a 4x inverter; the fb/4 stage's load moves it by +-0.6 ps (pfdcp pass 1, tt).
     - spur bench: ref_spur -89.0 / -85.0 / -90.1 dBc at tt / ss / ff, the larger of the
       sidebands at fref and fref/2 (which one was not recorded). The fref/2 sideband alone read
       -90.8 / -90.0 / -92.0 dBc in the spur runs on branch wt/spur before the L3 repair
       (doc/spur.md).
   * - L9
     - cml_div2's reset saturated the master (Vbc +0.89 V).
     - medium
     - A steering reset: a third device on the master's tail.
     - divider: largest Vbc with rst high 0.32 V at tt, ss, ff; the chain starts from reset at
       every point (doc/dividers.md).
   * - L10
     - Deck starts were fragile (KLU's operating point failed 3 of 5 starts).
     - high
     - A start that fails under KLU runs again with the default solver; self-heating off in the
       bias cell's four low-current HBTs (doc/notes/bias-selfheat.md). The cycles bench runs
       without KLU throughout, at a 2 ps first step and a 4 ps maximum (doc/notes/cycles-step.md).
     - loop, cycles and settle benches at their corners (``loop-start-reset`` while the cause is
       not found).
   * - L11
     - div3's duty is mismatch-sensitive (sigma 0.73% at ss).
     - high
     - The repairs of C11, drawn by layout/div3.py and signed off alone (signoff/div3.toml).
     - duty bench on the extraction, every corner at -40 and 125 C, in the CI rehearsal of
       b1904a0: duty3 met at tt and ff at -40 C, missed at the four other points, worst
       47.62-52.42% at ss 125 C (``fumarole:spec:duty3``, three attempts in doc/div3.md).
   * - L12
     - The transistor loop's cost: 20-40 ms a point; a settling run would take 5 h a corner.
     - medium
     - Lock at every corner by the settle and cycles benches; trtol 20; the pump from 143 to 126
       MOS.
     - README, Run time (``run-time``).
   * - L13
     - Tests that could not see the faults they guard.
     - low
     - Window and sign cases for lock_freq; Kvco measured in the decks (the loop bench's run 1
       steps vctrl by about 25 mV with a charge into C1 and C2); pipefail.
     - pytest (tests/test_measure.py; tests/test_lock_point.py for the band choice;
       tests/test_band_figures.py for the vco bench's band edges, overlaps and steps on tables of
       known answer, a falling point, a missing step and a stopping oscillator).
   * - L14
     - The loop deck served tt alone; two runs of one clone collided.
     - medium
     - The cycles bench takes band, lock voltage and Kvco from its own vco runs at its corner;
       make targets run in folders of their own (``--out``).
     - cycles bench at tt, ss and ff: ratio 32 and correction 1.018, 1.124 and 0.965. Bands
       6, 2 and 11 from its own runs (cycles bench at each corner on ea9617f, doc/cycles.md).

The corners and the model
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - C1
     - Relock starts fb within +-50 ps of ref, but the chain releases fb 1.43 ns after a ref
       edge at tt with the oscillator's phase random over 125 ps. From that start the error is
       under 10 ps only 1.87 us after the wake, and vctrl peaks at 1.04 V, past vhi.
     - high
     - The dividers restart in step with the reference: the release-to-first-fb latency is
       compensated, so fb's first edge lands on a ref edge. The model fits that latency at each
       corner.
     - wake bench (benches/wake.py, row wake_skew, +-150 ps): met at tt, not met at ss and ff,
       where the chain's latency differs by about 0.59 ns (pending ``fumarole:spec:wake_skew``,
       ``review-C1``; doc/wake.md). model bench: relock from the fitted skew and from one
       oscillator period further out, with relock_lock_us (goal 1.5 us, not met at ss) and
       relock_window_mv printed. The pump's enable on the reference's falling edge is not built.
   * - C2
     - A wake during the band step and relock that precede standby still goes to DOWN_PUMP:
       the outputs drop for 32 ns and lock returns 30.6 us after the wake.
     - high
     - DOWN_PUMP is entered only while stby is still asserted. Otherwise before_sleep is
       cleared and lock is declared.
     - logic bench, case "stby pulse of 5 us during the step and relock before standby": 2
       failed checks on the earlier RTL, none now (doc/logic.md).
   * - C3
     - The logic bench passes a lock tolerance four times wider, a lock without the fine count,
       an ignored neighbour decision and words of 21 bits or fewer.
     - low
     - Three cases: an open loop inside the window at 250.5 MHz that must never lock, no band
       step after the close in cold starts, and a 20-bit word whose fields decode as valid.
     - logic bench, cases "open loop inside the window", "cold starts from 245 to 255 MHz" and
       the valid 20-bit word: each of the four slips fails the bench on a scratch copy
       (doc/logic.md).
   * - C4
     - The watchdog waits 129-136 ns, by which time DN has railed vctrl. A reference gap of
       60-100 ns steps a right band (6 to 7), which relocks 74 mV from vhi.
     - high
     - The pump is held within 50 ns of the last ref edge. A loss of lock with vwin inside
       re-acquires on the same band, and the band steps only when vwin reads outside or an
       acquisition fails.
     - logic bench, cases "reference stopped for 1 us", "reference gaps of 60 and 100 ns" and
       "four fb pulses left out": 7 failed checks on the earlier RTL, none now. A reference that
       stops while fb_q is frozen for a count read is not held (pending ``review-R6``).
   * - C5
     - Lock needs four windows of 256 clk_q cycles: 16.8 us after a wake against the 3 us
       relock, and 28.8-34.3 us after rst_n. coldstart_us reads the phase error, not the pin.
     - medium
     - After a wake with recal clear, lock is qualified in one window. BIAS_WAIT and
       BAND_SETTLE are cut to the measured settling, and the pin's time is printed beside the
       phase error's.
     - logic bench, case "standby and wake, recal clear" (lock 4.6 us after the wake, 17.3 us
       before); the model bench prints coldstart_lock_us beside coldstart_us.
   * - C6
     - Thirteen flops of the count run on fb at 250 MHz, against logic that runs at a quarter of
       the reference.
     - medium
     - The count runs on fbq and clk_q only.
     - logic bench, every case (no flop runs on fb; one latch passes fbgate, doc/logic.md).
   * - C7
     - The vco bench counts the pair's own emitter loss as tank loss: startup_gain reads 1.346
       at ss 125 C, code 15, 0.25 V, where the tank alone gives 1.58.
     - medium
     - The tank's loss from a second .ac with the core removed, and gain = 1 - Re Y / G_tank.
     - vco bench on 8519e4d (the cell before C8): 1.580 at ss 125 C (tank alone 222.0 ohm). On
       the cell with the amplitude loop: 2.23 at ss 125 C, 3.64 at ff 125 C, met. A pytest case
       of known answer checks the measure (doc/vco.md, doc/notes/vco-startup-gain.md).
   * - C8
     - L5 and L6 were mended apart, and each attempt worsened the other.
     - medium
     - One fix: bank switches off at vdd/2 and on at about 0.1 V, base coupling for k of about
       0.44, and a tail of 16 units set by an amplitude loop, with rce keeping the tail's Vce
       under the npn13G2's 1.6 V.
     - vco bench at every corner, -40 and 125 C: switch_v_max, startup_gain, tail_vce_max and
       the band rows met; vce_min missed at 125 C (see L6). vco-amp: 1.50 Vppd within 1% at
       245 ns after en at tt, about 73 degrees of margin (doc/vco.md).
   * - C9
     - The varactor's slope tilts with vcc: Kvco below 0.6 V over Kvco above it is 1.40 at ss
       -40 C and 0.73 at ff 125 C, against R3's +-10%. The Kvco at the lock voltage hides it.
     - high
     - The varactor's tap ladder fed from the bias cell's itap leg, with a diode of the slices'
       own type at its foot. The model's bandwidth and margin at the vwin edges are not built.
     - vco bench: kvco_ratio (Kvco at 0.30 V over 0.90 V) 0.935 at ss 125 C and 0.994 at ff
       125 C, met (goal 0.82-1.22; ``review-C9`` for the model's part).
   * - C10
     - drift_ppm_per_k is taken at -50 and 135 C, outside the model's range.
     - low
     - The drift from the -40 C and 125 C tables.
     - vco bench on 8519e4d: each temperature runs the other end's three table decks of the
       8 GHz band, -19.37 ppm/K at ss 125 C and -18.34 at tt -40 C (doc/vco.md).
   * - C11
     - div3's duty has a 3-sigma of 2.2% at ss against 1.5%. Each edge runs through single
       instances, and the kit draws HBT mismatch once per instance.
     - high
     - Each edge-setting device as two separate instances, the clock at the oscillator buffer's
       own swing (574-630 mVppd), and the buffer's tails as two units a side; the 2 um resistors
       were tried and dropped. The drawing keeps the instances apart, QA and mb within 0.23 fF
       of each other, one ground track for the edge stages' tails.
     - signoff run on signoff/div3.toml (DRC, LVS, div3_fmax 13.5-15 GHz) and the duty bench in
       the CI rehearsal of b1904a0: sigma 0.36-0.80% at div3 (``fumarole:spec:duty3``).
   * - C12
     - Stages 2-4 of the feedback chain run at a full unit, 11.1 mW of the chain's 16.9 mW at
       tt.
     - medium
     - Stages 2-4 of 4, 2 and 1 slices of an eighth of a unit on vbn_div, and cml_div2 #5 of
       three slices of a ninth on vbn_div6, from two replica loops of the bias cell.
     - divider bench at ss, tt and ff: fmax 14 GHz, 517-629 mVppd at every stage, the chain 9.14
       mW at tt against 16.97 (branch wt/chain, doc/dividers.md). The IP's power is the loop
       bench's (goal 47 mW at tt).
   * - C13
     - Duty is measured nowhere at the ADC's pins. outbuf's single-instance pairs add about
       0.3% sigma, and a duty error of the oscillator buffer reaches /3 as a third of itself.
     - high
     - The duty bench reads duty at div3's output and at the pins, under mismatch of div3,
       outbuf and a copy of the oscillator's buffer; the pins carry a project row and goal
       (pin_duty, 50 +- 1.5%).
     - duty bench in the CI rehearsal of b1904a0: pin_duty met at ff -40 C only, worst
       46.16-53.73% at ss 125 C (``fumarole:spec:pin_duty``).
   * - C14
     - pfdcp_gain's miss at ff (1.209) is its fit window: with the zero at +2.52 ps only two
       skew groups fall within the span, and {-5, 10, 25} on the same record gives 1.133. The
       model's fit has the same artefact.
     - medium
     - Skews placed around the zero that a first pass finds, a fixed window, and the slope
       quoted against the DC Icp.
     - pfdcp bench: a coarse pass, then five fine skews about its zero, all in the fit, and
       gain_ratio over the pump's DC current; tests/test_pfdcp.py. The model's pump scale is
       the same figure. pfdcp_gain met at every corner.
   * - C15
     - phase_step fits a model of its own (gain ratio 1.097 / 1.073 / 1.094), not the model
       bench's (1.087 / 1.108 / 1.193), and both share one fitted oscillator, so a factor of 2
       in Kvco passes.
     - high
     - The phase step runs on the model bench's own fit, and both sides print their natural
       frequency and damping.
     - phase_step bench on the model bench's own fit (re-made in its run), with both sides'
       natural frequency and damping printed (doc/phase_step.md).
   * - C16
     - Swapping min and max in the worst-picks of benches/vco.py and model/fit.py leaves every
       test passing. model/fit.py and the lock_freq window have no test, and the trim-weight
       fault no longer moves the model's row at tt.
     - medium
     - The picks as functions tested with unequal values in both orders, tests of model/fit.py
       on synthetic laws, a loop case with a different ppm before the window, and a second
       [[fault]] entry for the model row.
     - tests/test_vco_ratings.py, test_fit.py, test_cp.py, test_pfdcp.py and the loop_drift
       case of test_measure.py; the [[fault]] lpf_resistor_width (the filter's resistor at half
       its width) fails the bandwidth row at tt, ss and ff.
   * - C17
     - KLU was dropped for taking more iterations, which no longer holds: it now takes the same
       points and iterations and costs 0.83-0.92 of the default solver a point. A whole run
       takes 101-103 minutes on a 2.0 GHz host and 53 on a 2.6 GHz one.
     - medium
     - KLU with abstol 1e-10 and vntol 1e-5 in every 8 GHz deck, fewer MOS in the CMOS cells,
       the 5 ps step kept with the stop's cause (XQr's self-heating) recorded, and the run time
       quoted with its host.
     - Every 8 GHz deck on KLU with abstol 1e-10 and vntol 1e-5 (0.81 of the default solver a
       point on the closed deck's first 27 ns); 35 MOS fewer (0.90 a point); the loop bench
       measures its own start and runs its closed deck once; `make signoff` takes twice the
       host's cores. Run time in the README (``run-time`` while the budget is missed).

The oscillator, the chain and the restart
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - D1
     - The pair saturates hot: its least Vce is 0.188 V at ff 125 C, code 0, 0.95 V, because
       the buffer's followers pin the pair's base bias at 0.92 vcc.
     - high
     - The pair's bases at 0.84 vcc, the followers coupled from bp and bn through 0.15 pF and
       biased at 0.92 vcc through 5 kohm, rce 50 ohm, k back to 0.446, the amplitude
       amplifier's tail resized.
     - vco bench at tt, ss and ff, -40 and 125 C, every point at its own rest: vce_min
       0.465-0.639 V, tail_vce_max at most 1.435 V, startup_gain at least 2.30, met
       (``signoff sim ... vco --corner C --at temp=T`` on 8201cb3; doc/vco.md).
   * - D2
     - The settled swing rises 25% from -40 to 125 C.
     - medium
     - Most of the detector's bleed is half a Vbe over 13 kohm, so the set point falls about
       0.22 mV/K.
     - vco bench at -40, 27 and 125 C: every point within 2.6% (tt), 1.6% (ss) and 3.2% (ff)
       of the middle of its three temperatures (doc/notes/vco-set-point.md).
   * - D3
     - The oscillator's rows are read before the amplitude loop settles.
     - high
     - Every table point starts oo at its own rest, found by secant steps on the detector's
       error (within 2 mV); the bench prints the pair's largest Vce and Vbc.
     - vco bench, tests/test_vco_rest.py. Open: a 650 ns run from en settles 2.2% under the
       short run's swing at the same oo (``vco-short-runs``).
   * - D4
     - The wake's amplitude settling is shown with the typical corner's bias.
     - medium
     - benches/vco_amp.sp at the corner's own supplies, the bias cell and the oscillator both
       started from en.
     - make vco-amp CORNER=ss TEMP=125 at code 15, 0.25 V: within 1% of its settled 1.519 Vppd
       294 ns after en, against 0.3 us (doc/vco.md).
   * - D5
     - A fixed restart count cannot hold fb's first edge within 150 ps over the corners.
     - high
     - A restart calibrated on the circuit (a 5-bit preset and the arb cell). Not built.
     - ``review-D5``, ``fumarole:spec:wake_skew``, ``fumarole:spec:relock_lock``.
   * - D6
     - A word that releases the band override in standby leaves the dividers in reset.
     - high
     - The released-override branch only where the dividers run. Not built.
     - ``review-D6``.
   * - D7
     - A reference gap seen in CLOSE leaves preset high while lock rises.
     - high
     - The gap restarts CLOSE; a monitor that lock and preset are never both high. Not built.
     - ``review-D7``.
   * - D8
     - A standby during the acquisition after a wake holds a transient vctrl.
     - medium
     - Finish that lock window before going down. Not built.
     - ``review-D8``.
   * - D9
     - The logic bench misses twelve of 35 planted slips.
     - medium
     - The cases listed in the review and a structural check of the synthesised netlist. Not
       built.
     - ``review-D9``.
   * - D10
     - Tests cannot see errors under 1 ps in figures kept in seconds.
     - low
     - abs=0 or comparisons in ps. Not built for the existing tests; the new duty, vco rest and
       excursion tests compare in % and ps.
     - ``review-D10``.
   * - D11
     - The benches' worst-picks and main paths are untested.
     - low
     - Each pick as a function tested in both orders, main paths with ngspice stubbed. Not
       built.
     - ``review-D11``.
   * - D12
     - The agreement row compares the model with the settle deck, another fitted model.
     - medium
     - The row's text says so, and the model is compared with the whole transistor loop. Not
       built.
     - ``review-D12``.
   * - D13
     - CI stops on a system Python ("externally-managed-environment").
     - high
     - make builds .venv from the system's python3 and puts it first on PATH; .ci/run installs
       python3-venv where it is missing.
     - make venv and make test on a clean clone with PATH=/usr/bin:/bin and an empty HOME, 198
       cases passed; .ci/run on a clean clone (README, Run time).
   * - D14
     - Records cite other runs than the README, and the jitter holds two shares as allocations.
     - low
     - Each record brought to its run; the shares simulated or named. Not built.
     - ``review-D14``, ``noise``.
   * - D15
     - The whole-IP decks start the amplitude loop away from its rest in the IP, and the lock
       rows read its transient.
     - medium
     - Run 1 finds the amplitude loop's rest in the whole IP (detector error within 1 mV), the
       lock voltage comes from runs 1 and 2 at that rest, and the closed run starts there; the
       loop bench prints the phase error's largest excursion after the close (goal 3 ps); the
       cycles bench starts the same way.
     - loop bench at tt (lock_excursion, doc/notes/loop-start.md); ``fumarole:spec:lock_excursion``
       while the goal is missed.

After the reviews
-----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - F1
     - fbgate's latch had no reset; the fb stage holds fb high in reset, so fbgate stayed unknown
       until fb fell.
     - low
     - The latch is set while rst_sync_n is low.
     - logic bench: reset test with fb high in reset.
   * - F2
     - The documents gave ref no edge rate and said preset takes vctrl to vset, which the
       transistors' preset does not.
     - low
     - ref's edge rate among the core's ports; preset as a slow pull towards vset.
     - Documents alone.
   * - F3
     - CI stopped at 120 minutes: the loop bench waited for the duty samples, and KLU doubled its
       Newton iterations on the drawn divide-by-3's extraction.
     - high
     - Four slots a core, the loop decks on the default solver, cheaper duty and model runs.
     - CI rehearsal of dfb4863: 78.4 minutes; pending run-time.
