* fumarole-clock: the behavioural loop and its swaps (design aid, not a signoff bench)
* swap = 0: ideal tri-state PFD and pump, the filter's values as ideal R and C, a behavioural
*           oscillator with the gain the vco bench measures and an ideal /32 (the oscillator runs
*           at f(vctrl)/32 and gives fb directly, so the run's time step follows the reference,
*           not 8 GHz);
* swap = 1: the filter is the lpf cell (rppd and cap_cmim);
* swap = 2: and the PFD is the pfd cell (transistors), its up/dn driving the ideal pump;
* swap = 3: and the pump is the cp cell with the bias cell's icp_ref.
* The oscillator and the feedback chain go in last, in the transistor loop (benches/loop.sp).
* Run: make loop-behavioural SWAP=N (writes build/loop_behavioural_N/; doc/notes/loop-swaps.md).
* The deck starts with vctrl at the lock voltage and the oscillator's phase set by tlate (the
* first phase errors read about +1.3 ns, doc/notes/loop-swaps.md), the same in every swap, so each
* swap's lock time and static phase offset can be compared.

.include header.sp
* The operating point of the bias cell and pump alone (swap 3) fails with the first Newton
* iteration from zero; noopiter goes straight to gmin stepping, which converges.
.options noopiter

.param swap=0
.param fref=250e6 n=32
.param icp=200u rz=6.4k c1=62p c2=3.9p
* The oscillator at tt: 8.0 GHz at vctrl 0.426 V on code 6, 205 MHz/V (vco bench, tt).
.param kvco=205e6 v0=0.426 f0={n*fref}
.param vstart={v0} tlate=300p tstop=3u
.param vdd=1.2 vcc=2.5

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
von on 0 {vdd}
voff off 0 0

* The reference: 1.2 V CMOS, 20 ps edges; its first edge at 1 ns.
vref ref 0 pulse(0 {vdd} 1n 20p 20p {0.5/fref-20p} {1/fref})

* The oscillator and the ideal /32: a quadrature pair at f(vctrl)/32, amplitude held at 1, and
* fb its sign as 1.2 V CMOS with about 20 ps edges. Its start phase is set by tlate.
bx 0 x i = -2*pi*({f0}+{kvco}*(v(vctrl)-{v0}))/{n}*v(y) + 1e8*(1-v(x)*v(x)-v(y)*v(y))*v(x)
by 0 y i =  2*pi*({f0}+{kvco}*(v(vctrl)-{v0}))/{n}*v(x) + 1e8*(1-v(x)*v(x)-v(y)*v(y))*v(y)
cx x 0 1
cy y 0 1
rx x 0 1e9
ry y 0 1e9
.ic v(x)={-sin(2*3.141592653589793*fref*(1n+tlate))} v(y)={-cos(2*3.141592653589793*fref*(1n+tlate))}
bfb fb 0 v = {vdd/2}*(1+tanh(v(y)/0.04))

.if (swap < 2)
* The ideal tri-state PFD: two flip-flops, AND with a 150 ps reset delay.
aref [ref fb] [refd fbdd] adcv
.model adcv adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aup one refd nul rstd upd upbd ff0
adn one fbdd nul rstd dnd dnbd ff0
.model ff0 d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
aone one pone
.model pone d_pullup
anul nul pdown
.model pdown d_pulldown
arst [upd dnd] rstd and150
.model and150 d_and(rise_delay=150p fall_delay=1p)
aud [upd dnd] [up dn] dac1
.model dac1 dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)
.else
xpfd vdd 0 ref fb on up upb dn dnb pfd
.endif

.if (swap < 3)
* The ideal pump.
bcp 0 vctrl i = {icp}*(v(up)-v(dn))/{vdd}
.else
xbias vdd vcc 0 on vbn_cml icp_ref iamp_ref vset vlo vhi vbn_div vbn_div6 itap bias
xcp vdd 0 up upb dn dnb on off vset icp_ref iamp_ref off off on vctrl cp
.endif

.if (swap < 1)
rz vctrl nz {rz}
c1 nz 0 {c1}
c2 vctrl 0 {c2}
.ic v(vctrl)={vstart} v(nz)={vstart}
.else
xlpf vctrl 0 lpf
.ic v(vctrl)={vstart} v(xlpf.nz)={vstart}
.endif

.tran 2p {tstop} 0 10p
.control
set wr_singlescale
set wr_vecnames
save ref fb vctrl
run
* The oscillator record is fb itself here (loop_post.py --ratio 1).
let vcop = v(fb) - 0.6
let vcon = v(fb)*0
wrdata loop_wave.txt ref fb vctrl vcop vcon
echo "t_close = 0" > loop_times.txt
let tend = time[length(time)-1]
echo "t_stop = $&tend" >> loop_times.txt
echo "kvco_hz_per_v = 205e6" >> loop_times.txt
rusage
.endc
.end
