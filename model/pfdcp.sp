* PFD and pump of the fitted loop model: XSPICE gates and switched currents.
* Global parameters: iup idn (the pump's currents, scaled to the measured gain near zero error),
* vbottom vtop vmargin (their range), treset (the reset delay, fitted to the transistor PFD's
* pulse width) and tgate (every gate).
.subckt model_pfdcp ref fb en vctrl
* INPUTS
aref [ref fb en] [refd fbd end] model_adc
.model model_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay={tgate} fall_delay={tgate})

* FLOPS
aone one model_high
.model model_high d_pullup
aup one refd null rst up upn model_dff
adn one fbd null rst dn dnn model_dff
.model model_dff d_dff(clk_delay={tgate} set_delay={tgate} reset_delay={tgate}
+ rise_delay={tgate} fall_delay={tgate} ic=0)

* RESET
* en low holds the flops in reset, as the transistor PFD does.
aboth [up dn] both model_and
adelay both bothd model_delay
aenb end enb model_inv
arst [bothd enb] rst model_or
.model model_and d_and(rise_delay={tgate} fall_delay={tgate})
.model model_delay d_buffer(rise_delay={treset} fall_delay={tgate})
.model model_inv d_inverter(rise_delay={tgate} fall_delay={tgate})
.model model_or d_or(rise_delay={tgate} fall_delay={tgate})

* PUMP
* Outside the fitted range (vbottom to vtop) each current falls to zero over vmargin, an estimate
* that keeps vctrl within the rails when a cold start's first pulses drive it there.
adac [up dn] [upa dna] model_dac
.model model_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15
+ t_rise={tgate} t_fall={tgate})
bpump 0 vctrl i={iup}*v(upa)*min(1,max(0,({vtop}+{vmargin}-v(vctrl))/{vmargin}))
+ -{idn}*v(dna)*min(1,max(0,(v(vctrl)-{vbottom}+{vmargin})/{vmargin}))
.ends model_pfdcp
