* The fitted model at the IP's level, from rst_n, with the logic co-simulated: included after its
* parameters. Parameters: fref tfirst (ref's first rising crossing) trst (rst_n's release) fnom,
* the band table v1-v3 f1-f3 with every code's frequency fc0-fc15 at vtable, vpreset vlo vhi
* gpreset, r c1 c2 leak, tafter (the run's stop after lock), and iup idn vbottom vtop vmargin
* treset tgate for model/pfdcp.sp. The logic's image is logic.vvp in the run's folder.

* REFERENCE AND RESET
vref ref 0 pulse(0 1 {tfirst-10p} 20p 20p {0.5/fref-20p} {1/fref})
vrst rst_n 0 pwl(0 0 {trst} 0 {trst+10p} 1)

* STEP MARKS
* Breakpoints every 4 ps from 14 ps before each ref crossing to 18 ps after it keep the steps
* there below 2 ps, where the bridges read ref's and fb's crossings near lock, so the longest
* step elsewhere can be 25 times that.
vmark1 mark1 0 pulse(0 1 {tfirst-14p} 4p 4p 4p {1/fref})
vmark2 mark2 0 pulse(0 1 {tfirst+2p} 4p 4p 4p {1/fref})

* TO THE LOGIC
ain [ref rst_n fb lo_a hi_a] [refd rstd fbd lo hi] model_in
.model model_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay={tgate} fall_delay={tgate})

* REF/4 AND RETIME
aref2 refhb refd null null refh refhb model_flop
aref4 clkqb refh null null clk_q clkqb model_flop
aretime divrst refd null null divrstq divrstqb model_retime
.model model_flop d_dff(clk_delay={tgate} set_delay={tgate} reset_delay={tgate}
+ rise_delay={tgate} fall_delay={tgate} ic=0)
.model model_retime d_dff(clk_delay={tgate} set_delay={tgate} reset_delay={tgate}
+ rise_delay={tgate} fall_delay={tgate} ic=1)

* FB/4 BEHIND FBGATE
afbgate [fbd fbgate] fbgated model_and
afbh fbhb fbgated null divrstq fbh fbhb model_flop
afbq fbqb fbh null divrstq fbq fbqb model_flop
.model model_and d_and(rise_delay={tgate} fall_delay={tgate})

* LOGIC
alogic [rstd clk_q fbd fbh fbq lo hi]
+ [b0 b1 b2 b3 en_bias en_vco en_div en_cp en_vwin preset divrst fbgate lock recal cal_fail]
+ null model_logic
.model model_logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay={tgate}

* ENABLES
* The pump runs with en_cp and without preset, as the transistor pump's run gate does.
arun [en_bias en_vco en_div divrstqb] run model_and4
apump [en_bias en_cp presetb] pump model_and3
apre [en_bias preset] pre model_and
avwin [en_bias en_vwin] vwin model_and
anpre preset presetb model_inv
.model model_and4 d_and(rise_delay={tgate} fall_delay={tgate})
.model model_and3 d_and(rise_delay={tgate} fall_delay={tgate})
.model model_inv d_inverter(rise_delay={tgate} fall_delay={tgate})

* TO THE CORE
aout [b0 b1 b2 b3 run pump pre vwin lock] [b0_a b1_a b2_a b3_a run_a pump_a pre_a vwin_a lock_a] model_out
.model model_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15
+ t_rise={tgate} t_fall={tgate})

* PFD AND PUMP
xpfdcp ref fb pump_a vctrl model_pfdcp

* PRESET
* The pump's follower drives vctrl to vset; its strength is an estimate, 1 mS.
bpreset 0 vctrl i={gpreset}*({vpreset}-v(vctrl))*v(pre_a)

* WINDOW COMPARATORS
blo lo_a 0 v=v(vwin_a)*(0.5+0.5*tanh(({vlo}-v(vctrl))/1m))
bhi hi_a 0 v=v(vwin_a)*(0.5+0.5*tanh((v(vctrl)-{vhi})/1m))

* OSCILLATOR AND /32
nvco vctrl fb xph b0_a b1_a b2_a b3_a run_a model_vco
.model model_vco fumarole_vco v1={v1} v2={v2} v3={v3} f1={f1} f2={f2} f3={f3}
+ bands=1 vset={vtable} fc0={fc0} fc1={fc1} fc2={fc2} fc3={fc3} fc4={fc4} fc5={fc5} fc6={fc6}
+ fc7={fc7} fc8={fc8} fc9={fc9} fc10={fc10} fc11={fc11} fc12={fc12} fc13={fc13} fc14={fc14}
+ fc15={fc15} fnom={fnom} ratio=32 phase0=0 sharp=4

* LOCK HELD
* held rises by 1 V for each tafter of lock, so the run can stop on it.
bheld 0 held i=v(lock_a)/{tafter}
cheld held 0 1

* FILTER
nlpf vctrl nz 0 model_lpf
.model model_lpf fumarole_lpf r={r} c1={c1} c2={c2} leak={leak}

.ic v(vctrl)=0 v(nz)=0 v(xph)=0 v(held)=0
