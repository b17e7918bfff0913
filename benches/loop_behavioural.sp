* fumarole-clock: the behavioural loop (design aid, not a signoff bench)
* Ideal tri-state PFD and pump, the filter's values as ideal R and C, a behavioural oscillator
* with the gain the vco bench measures, and an ideal /32. The loop's first closure; the
* transistor blocks replace these one at a time (doc/notes/loop-swaps.md).
* Run: make loop-behavioural (writes build/loop_behavioural/).

.param fref=250e6 n=32
.param icp=200u rz=6.4k c1=62p c2=3.9p
.param kvco=230e6 v0=0.6 f0={n*fref}
.param vstart=0.62 tref0=1n tstop=3u
.param vdd=1.2

* The reference: 1.2 V CMOS, 20 ps edges.
vref ref 0 pulse(0 {vdd} {tref0} 20p 20p {0.5/fref-20p} {1/fref})

* The oscillator: a quadrature pair at f(vctrl) = f0 + kvco (vctrl - v0), its amplitude held at 1.
bx 0 x i = -2*pi*({f0}+{kvco}*(v(vctrl)-{v0}))*v(y) + 1e9*(1-v(x)*v(x)-v(y)*v(y))*v(x)
by 0 y i =  2*pi*({f0}+{kvco}*(v(vctrl)-{v0}))*v(x) + 1e9*(1-v(x)*v(x)-v(y)*v(y))*v(y)
cx x 0 1
cy y 0 1
.ic v(x)=1 v(y)=0

* The ideal /32: edges of x counted in the digital domain, back to a 1.2 V CMOS fb.
aosc [x] [xd] adc0
.model adc0 adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
adiv xd fbd div32
.model div32 d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay=1p fall_delay=1p)
afb [fbd] [fb] dac0
.model dac0 dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* The ideal tri-state PFD: two flip-flops, AND with a 150 ps reset delay.
aref [ref fb] [refd fbdd] adcv
.model adcv adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aup one refd nul rstd up upb ff0
adn one fbdd nul rstd dn dnb ff0
.model ff0 d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
aone one pone
.model pone d_pullup
anul nul pdown
.model pdown d_pulldown
arst [up dn] rstd and150
.model and150 d_and(rise_delay=150p fall_delay=1p)
aud [up dn] [upa dna] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)

* The ideal pump and the filter's values.
bcp 0 vctrl i = {icp}*(v(upa)-v(dna))
rz vctrl nz {rz}
c1 nz 0 {c1}
c2 vctrl 0 {c2}
.ic v(vctrl)={vstart} v(nz)={vstart}

.tran 1p {tstop} 0 1p
.control
set wr_singlescale
set wr_vecnames
run
let vcop = v(x)
let vcon = -v(x)



wrdata loop_wave.txt ref fb vctrl vcop vcon
echo "t_close = 0" > loop_times.txt
let tend = time[length(time)-1]
echo "t_stop = $&tend" >> loop_times.txt
.endc
.end
