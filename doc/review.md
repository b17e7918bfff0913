# fumarole-clock: the project's review table

One row for each finding of the design review of the plan (Design review of the plan, R1–R12):
the test or run that covers it, or the stage that builds it. "Run" names the bench and corner
whose output gave the figure; hand decks are named as such. Findings not covered yet stand in
signoff/pending under `review-Rn`. The second review's cases are in doc/design_review.rst.

| finding | what it asks | covered by | status |
|---|---|---|---|
| R1 band search at count resolution | logic bench cases at a trial code's frequency and a band edge; model cold start at 245/250/255 MHz | **the logic:** rtl/logic_count.sv and rtl/logic_sequencer.sv; the logic bench's cold starts at 245, 250 and 255 MHz, at code 8's frequency and halfway between codes 6 and 7, and a step after the close (doc/logic.md; `signoff sim ... logic`, 0 failures). The model's cold start comes with the model | part |
| R2 lock and loss of lock blind to an unlocked loop | logic and model cases with a wrong band and with drift | **the logic:** lock on the fine count with vwin inside, loss on the fine count; the logic bench's forced band and drift cases (doc/logic.md). The model's cases come with the model | part |
| R3 loop-gain spread (Icp = Vref/R) | Icp·R a resistor ratio in the bias; bandwidth and phase_margin at 7.84/8.0/8.16 GHz at every corner; the cp bench prints Icp·R | **the loop stage, the bias part:** cells/bias.sp makes icp_ref = Vref/R with R of the filter's rppd width; 10·icp_ref·R_filter = 1.279 V at tt 27 °C, 1.259–1.304 V over tt/ss/ff and −40…125 °C (hand DC sweeps of the bias cell with the pump's diode load and the filter's rppd, bias run folder); the pump's Icp·R = 1.275 V at tt (hand deck, pump run folder). The bandwidth rows need the model (next stage) | part |
| R4 CML swing follows the beta multiplier | replica swing control; vco_swing and out_swing at −40 and 125 °C; divider_range; duty3 | **the loop stage:** replica swing control in cells/bias.sp (unit swing 0.291–0.310 V over every corner and temperature, hand DC sweeps); vco_swing is judged by the vco bench at −40 and 125 °C at every corner in `signoff run` (README results). out_swing, divider_range and duty3 benches come later | part |
| R5 standby keeps the logic clocked | standby bench with the logic's netlist at ff/ss, −40/125 °C | **the logic:** every register but the standby controller's 5 flops behind sg13g2_lgcp_1; the logic bench checks that the gated clock stops (doc/logic.md). The standby bench with the synthesised netlist comes with the flow | part |
| R6 a missing reference freezes the logic | logic case with ref stopped; model case with ref removed | **the logic:** the watchdog on fb; the logic bench stops ref for 1 µs (pump held 133 ns after the last edge) and raises stby with ref missing (doc/logic.md). The model case comes with the model | part |
| R7 transistor loop runs do not fit CI | record the cost a point and the CI time of a whole signoff run | **the loop stage:** the loop deck's cost per time point, the loop bench's time and the vco bench's time on this machine are in the README ("Run time"), with the runs that made them; the whole `signoff run` was last timed on the earlier machine (61 min 53 s). On this machine the loop bench alone misses the plan's 50 minutes; fewer MOS in the CMOS cells comes next | part |
| R8 model time step and gains vs 20% agreement | model_agreement at every corner | the model and the phase_step bench (next stage) | not built yet |
| R9 headroom and drift after calibration | model case calibrated cold, run hot | **the logic:** recal and hop_ok; the logic bench's drift cases with hop_ok clear and set (doc/logic.md). The model case comes with the model; the vco bench prints drift_ppm_per_k | part |
| R10 band-plan numbers | band_low, band_high, band_overlap at every corner and temperature | **the loop stage:** the vco bench at tt, ss, ff, each at −40 and 125 °C, in `signoff run` (README results) | covered |
| R11 pump noise in the wrong state | pytest case of the budget with a cyclostationary answer; jitter at ss | the noise budget (next stage) | not built yet |
| R12 start values misstated | the plan states 1.40 MHz, 62.4°, 2.11 MHz; the model prints unity gain, margin, bandwidth | **the loop stage:** model/loop_design.py gives 1.403 MHz, 62.35°, 2.109 MHz from the start values (tests/test_loop_design.py checks it against those figures); the fitted model's figures come next stage | part |
