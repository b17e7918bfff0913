* fumarole-clock: the whole transistor loop at 8.0 GHz, divide-by-3 output selected
* Every block is its transistor cell (top/fumarole.sp). The run starts locked (architecture,
* "Run time"): C1 and C2 start at the lock voltage, the dividers start from their reset state,
* and the loop closes at tclose with the reference's edges in step with fb's. Three runs:
*   1. loop open (pump on hold), vctrl at vlock0 (the vco bench's figure): the oscillator's
*      frequency there gives the lock voltage through the measured gain kvco;
*   2. loop open at that lock voltage: the time of fb's edge before tclose;
*   3. the same start, the reference moved once (before tclose, while the PFD and pump are off,
*      so the move reaches nothing) so that its edges meet fb's; the loop closes at tclose and
*      runs tloop. The post script measures lock from what run 3 writes.
* The wake's own alignment (mode 5, within +-50 ps through retime) comes with the logic.
* tloop: the rows read the last 0.5 us (lock_freq) and 100 ns (lock_phase); the run's cost sets
* it short. Time step: at most 4 ps, 31 a cycle at 8 GHz, not the plan's 50: at 2.5 ps the
* deck cost about 20 ms a point and did not finish 0.6 us in 90 minutes (doc/notes/loop-runtime.md).
* Trapezoidal integration slows a simulated oscillator by (w h)^2/12, 0.34% at 4 ps, against
* 0.13% in the vco bench: run 1 measures the frequency with this deck's own step, so the lock
* voltage it sets (above the vco bench's) already holds that shift. The first step stays 2.5 ps
* wide (tran's first argument): with a first step of 4 or 5 ps the deck stopped at it, and it
* stops there too in some starts at 2.5 ps (doc/notes/loop-start.md).

.include ../top/coil.sp
.include ../top/fbdiv.sp
.include ../top/fumarole.sp

* Band and lock point for 8.0 GHz (vco bench at tt: band8g, vlock8g_v, kvco_mhz_per_v).
* Only a start: run 1 measures the frequency at vlock0 with this deck's own time step.
.param band=6 vlock0=0.426 kvco=205e6
.param fref=250e6 tper={1/fref} tedge=20p
.param vlock={vlock0} tshift=0 tsw=21n tclose=30n trel=3n tloop=0.52u
* The values that the control script reads.
.csparam vlock0={vlock0} kvco={kvco} fref={fref} tper={tper} tedge={tedge} vddv={vdd} vccv={vcc} tloop={tloop}

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* The reference, 1.2 V CMOS with 20 ps edges; from tsw on, the same wave delayed by tshift.
vra ra 0 pulse(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
vrb rb 0 pulse(0 {vdd} {tper/2+tshift} {tedge} {tedge} {tper/2-tedge} {tper})
bref ref 0 v = time < {tsw} ? v(ra) : v(rb)

* Fixed control word: band code, /3 selected, nominal pump trim, everything on, no preset.
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*floor(band/8)}
vsel2 sel2 0 0
vsel3 sel3 0 {vdd}
vsel6 sel6 0 0
vtr0 trim0 0 0
vtr1 trim1 0 0
vtr2 trim2 0 {vdd}
von on 0 {vdd}
vpre preset 0 0
* The pump and PFD: held (en low) until tclose.
vencp encp 0 pwl(0 0 {tclose} 0 {tclose+20p} {vdd})
* The dividers: reset asked at 0.5 ns (taken by retime at the first reference edge, 2 ns),
* released at trel (taken at the next edge, 6 ns). They start out of reset: an operating point
* with the chain held in reset stops the first time step (doc/notes/loop-start.md), so retime's
* slave node starts at 1 (q = 0).
vrst divrst 0 pwl(0 0 0.5n 0 {0.5n+20p} {vdd} {trel} {vdd} {trel+20p} 0)

xip vcc vdd 0 ref outp outn b0 b1 b2 b3 sel2 sel3 sel6 trim0 trim1 trim2
+ on on on on on encp on preset divrst lo hi fb fbh fbq clkq vctrl fumarole

* The ADC's load, 150 fF per side.
cadcp outp 0 150f
cadcn outn 0 150f

* Start: C1 and C2 at the lock voltage; the oscillator kicked by 2 mA for 40 ps across its tank
* (an .ic on the tank stops the first step: doc/notes/vco-kick.md).
.ic v(vctrl)={vlock} v(xip.xlpf.nz)={vlock} v(xip.xret.sa)={vdd}

* KLU: a third of the time of the default solver on this deck (doc/notes/loop-runtime.md); no
* .noise runs here.
.options klu
ikick xip.tankn xip.tankp pulse(0 2m 0 10p 10p 40p 1)

.control
set wr_singlescale
set wr_vecnames

* Run 1: open loop at vlock0; the oscillator's frequency from 96 cycles before tclose.
alterparam tclose=1
reset
save ref fb vctrl v(xip.vcop) v(xip.vcon) outp outn
+ v.xip.vbias_dd#branch v.xip.vbias_cc#branch v.xip.vpfd_dd#branch v.xip.vcp_dd#branch
+ v.xip.vvwin_dd#branch v.xip.vvco_cc#branch v.xip.vvco_dd#branch v.xip.vdiv_cc#branch
+ v.xip.vdiv_dd#branch v.xip.vdiv3_cc#branch v.xip.vdiv6_cc#branch v.xip.vout_cc#branch
+ v.xip.vret_dd#branch v.xip.vrefq_dd#branch vcc#branch vdd#branch
tran 2.5p 28n 0 4p
let vd = v(xip.vcop) - v(xip.vcon)
meas tran ta when vd=0 rise=1 td=14n
meas tran tb when vd=0 rise=97 td=14n
let f1 = 96/(tb-ta)
let vnext = $&vlock0 + (32*$&fref - f1)/$&kvco
echo "open-loop frequency at vlock0: $&f1 Hz; lock voltage $&vnext V"
set vnext = "$&vnext"
destroy all

* Run 2: open loop at the lock voltage; fb's last rising edge before tsw.
alterparam vlock=$vnext
reset
save ref fb vctrl v(xip.vcop) v(xip.vcon) outp outn
+ v.xip.vbias_dd#branch v.xip.vbias_cc#branch v.xip.vpfd_dd#branch v.xip.vcp_dd#branch
+ v.xip.vvwin_dd#branch v.xip.vvco_cc#branch v.xip.vvco_dd#branch v.xip.vdiv_cc#branch
+ v.xip.vdiv_dd#branch v.xip.vdiv3_cc#branch v.xip.vdiv6_cc#branch v.xip.vout_cc#branch
+ v.xip.vret_dd#branch v.xip.vrefq_dd#branch vcc#branch vdd#branch
tran 2.5p 28n 0 4p
let vd = v(xip.vcop) - v(xip.vcon)
meas tran ta when vd=0 rise=1 td=14n
meas tran tb when vd=0 rise=97 td=14n
meas tran tfb when v(fb)=$&vddv/2 rise=1 td=15n
let f2 = 96/(tb-ta)
let shift = tfb - $&tper*(floor(tfb/$&tper)+0.5) - $&tedge/2
let shift_ps = 1e12*shift
echo "open-loop frequency at the lock voltage: $&f2 Hz; fb edge at $&tfb s; reference moved by $&shift s"
set shift = "$&shift"
set shift_ps = "$&shift_ps"
destroy all

* Run 3: the loop closes at tclose with the reference in step.
alterparam tshift=$shift
alterparam tclose=30n
reset
save ref fb vctrl v(xip.vcop) v(xip.vcon) outp outn
+ v.xip.vbias_dd#branch v.xip.vbias_cc#branch v.xip.vpfd_dd#branch v.xip.vcp_dd#branch
+ v.xip.vvwin_dd#branch v.xip.vvco_cc#branch v.xip.vvco_dd#branch v.xip.vdiv_cc#branch
+ v.xip.vdiv_dd#branch v.xip.vdiv3_cc#branch v.xip.vdiv6_cc#branch v.xip.vout_cc#branch
+ v.xip.vret_dd#branch v.xip.vrefq_dd#branch vcc#branch vdd#branch
let tstop3 = 30n + $&tloop
tran 2.5p $&tstop3 0 4p
let tend = 30n + $&tloop
let t0 = tend - 0.5u
meas tran ivcc avg vcc#branch from=$&t0 to=$&tend
meas tran ivdd avg vdd#branch from=$&t0 to=$&tend
let power_mw = -1000*(ivcc*$&vccv + ivdd*$&vddv)
echo "power_mw = $&power_mw"
meas tran i_vbias_dd avg v.xip.vbias_dd#branch from=$&t0 to=$&tend
meas tran i_vbias_cc avg v.xip.vbias_cc#branch from=$&t0 to=$&tend
let p_bias_mw = 1000*(i_vbias_dd*$&vddv + i_vbias_cc*$&vccv)
echo "p_bias_mw = $&p_bias_mw"
meas tran i_vpfd_dd avg v.xip.vpfd_dd#branch from=$&t0 to=$&tend
let p_pfd_mw = 1000*(i_vpfd_dd*$&vddv)
echo "p_pfd_mw = $&p_pfd_mw"
meas tran i_vcp_dd avg v.xip.vcp_dd#branch from=$&t0 to=$&tend
let p_cp_mw = 1000*(i_vcp_dd*$&vddv)
echo "p_cp_mw = $&p_cp_mw"
meas tran i_vvwin_dd avg v.xip.vvwin_dd#branch from=$&t0 to=$&tend
let p_vwin_mw = 1000*(i_vvwin_dd*$&vddv)
echo "p_vwin_mw = $&p_vwin_mw"
meas tran i_vvco_cc avg v.xip.vvco_cc#branch from=$&t0 to=$&tend
meas tran i_vvco_dd avg v.xip.vvco_dd#branch from=$&t0 to=$&tend
let p_vco_mw = 1000*(i_vvco_cc*$&vccv + i_vvco_dd*$&vddv)
echo "p_vco_mw = $&p_vco_mw"
meas tran i_vdiv_cc avg v.xip.vdiv_cc#branch from=$&t0 to=$&tend
meas tran i_vdiv_dd avg v.xip.vdiv_dd#branch from=$&t0 to=$&tend
let p_fbdiv_mw = 1000*(i_vdiv_cc*$&vccv + i_vdiv_dd*$&vddv)
echo "p_fbdiv_mw = $&p_fbdiv_mw"
meas tran i_vdiv3_cc avg v.xip.vdiv3_cc#branch from=$&t0 to=$&tend
let p_div3_mw = 1000*(i_vdiv3_cc*$&vccv)
echo "p_div3_mw = $&p_div3_mw"
meas tran i_vdiv6_cc avg v.xip.vdiv6_cc#branch from=$&t0 to=$&tend
let p_div6_mw = 1000*(i_vdiv6_cc*$&vccv)
echo "p_div6_mw = $&p_div6_mw"
meas tran i_vout_cc avg v.xip.vout_cc#branch from=$&t0 to=$&tend
let p_outbuf_mw = 1000*(i_vout_cc*$&vccv)
echo "p_outbuf_mw = $&p_outbuf_mw"
meas tran i_vret_dd avg v.xip.vret_dd#branch from=$&t0 to=$&tend
let p_retime_mw = 1000*(i_vret_dd*$&vddv)
echo "p_retime_mw = $&p_retime_mw"
meas tran i_vrefq_dd avg v.xip.vrefq_dd#branch from=$&t0 to=$&tend
let p_refdiv_mw = 1000*(i_vrefq_dd*$&vddv)
echo "p_refdiv_mw = $&p_refdiv_mw"
let vcop = v(xip.vcop)
let vcon = v(xip.vcon)
wrdata loop_wave.txt ref fb vctrl vcop vcon
echo "t_close = 30e-9" > loop_times.txt
echo "t_stop = $&tend" >> loop_times.txt
echo "kvco_hz_per_v = $&kvco" >> loop_times.txt
echo "vlock_v = $vnext"
echo "ref_shift_ps = $shift_ps"
.endc
.end
