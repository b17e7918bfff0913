fumarole-clock: cases from the second review of the plan
=========================================================

Four cases were raised by reading the plan and the specification (nothing was simulated for
them). Each is entered here as it held for the plan, in the project's words, with what the project
does about it and where the rule now stands. The logic is not built in the first stage, so the
rules for it stand in its description below and the cases stand on the pending list
(``signoff/pending``) until the logic bench carries them.

Case 1: a wake with ``recal`` set must not run a full search
-------------------------------------------------------------

At the worst corner a search can leave vctrl about 0.12 V inside the range; a small drift then
takes it outside the vwin window while the loop is still locked. Mode 6 sets ``recal``; with
``hop_ok`` clear the plan runs a full search (about 10 us) at the next wake, so the loop is not
even closed 3 us after a wake, against requirement 6. The relock row wakes a freshly calibrated
model with ``recal`` clear, so it would not see this.

Rule for the logic: when ``stby`` rises with ``recal`` set, the standby controller first steps
the band once towards the window and relocks, then holds vctrl and powers down; a wake never
searches. The relock bench gets a case that sets ``recal`` before standby.

Status: the logic follows the rule (doc/logic.md, Standby), and the logic bench's case "standby
with recal set" shows the step and relock before power-down and a wake without a search. The
relock bench's case comes with the model; pending key ``case-1-wake-recal``.

Case 2: loss of lock must not hop the band mid-burst against ``hop_ok``
-----------------------------------------------------------------------

Mode 2 drops lock and steps the band when vwin is outside for two windows; mode 6 says that with
``hop_ok`` clear a vwin excursion only sets ``recal``. Built to mode 2, the logic would move the
ADC clock by about 1 % during a burst.

Rule for the logic: once locked, only the fine count declares loss of lock and steps the band;
vwin excursions are mode 6's alone, under ``hop_ok``. The logic bench gets a case with vctrl
drifting out of the window during a burst with ``hop_ok`` clear: ``lock`` stays high, the band
holds, ``recal`` rises.

Status: the logic follows the rule, and the logic bench's drift cases show it with ``hop_ok``
clear and set (doc/logic.md). The same case on the model comes with it; pending key
``case-2-hop-mid-burst``.

Case 3: the vwin window narrower than the largest band step
-----------------------------------------------------------

The band rows accept a band span of 4/3 steps over 0.25-0.95 V, one step then being worth up to
0.525 V of vctrl, while the planned window 0.35-0.85 V is 0.50 V wide before hysteresis and
offset. A frequency that one code reaches at 0.862 V and its neighbour at 0.337 V is legal for the
band rows but outside the window for both codes, so lock never asserts.

Fix in this stage: the bias cell sets vlo = 0.29 V and vhi = 0.91 V (a 0.62 V window), and the
vco bench prints ``band_step_v_max``, the largest step between adjacent codes in volts of vctrl,
so that the window's margin over it (less 10 mV of hysteresis and the comparators' offset) is
read at every corner where the vco bench runs.

Status: fixed in the bias cell; the vco bench's figure is in the README's results.

Case 4: the fine count cannot be frozen coherently
--------------------------------------------------

The count joins a counter on fb_q to the fb/4 divider's two state bits, but tspc_div2 has no hold
input, so the bits keep running after the window's end. Captured in the fb_q domain the counter
moves in steps of 4; captured by clk_q the bits can wrap before the counter increments, an error
of 4 that exceeds the loss-of-lock bound of 2, and in lock the capture can sit on that edge
permanently. Zero-delay RTL would not show it.

Rule for the logic: fb is gated ahead of the fb/4 divider by a window synchronised to fb; the
divider bits and the counter are read only after they have stopped, and both are reset for the
next window. In this stage the fb/4 stages follow fb directly in the feedback level
(top/fbdiv.sp); the gate goes between them with the logic.

Status: the logic drives the gate's control, ``fbgate``, moved on fb's falling edge, and reads
the counter and bits only while they are stopped, taking differences so that neither needs a
reset (doc/logic.md, Count); its bench gates fb in the behavioural core. The gate itself is not
in top/fbdiv.sp yet; pending key ``case-4-count-freeze``.
