* fumarole-clock: the whole transistor loop at 8.0 GHz, divide-by-3 output selected.
* Every block is its transistor cell (top/fumarole.sp). benches/loop.py includes this circuit,
* after the corner's header and the cells, in its decks: run 1 with the loop open (the lock
* voltage, the gain, and fb's edge against the reference), and the closed run, which closes the
* loop at tclose with C1 and C2 at the lock voltage and the reference moved so that fb leads it by
* the static offset that the PFD and pump give (benches/pfdcp.py): the loop starts at its own
* steady state. The chain's own restart puts fb's first edge near a reference edge (doc/wake.md);
* the reference is moved here all the same, so the start does not depend on it.
* Time step at most 5 ps, 25 a cycle at 8 GHz, not the plan's 50: the run's cost sets it
* (doc/notes/loop-runtime.md). Trapezoidal integration slows a simulated oscillator by
* (w h)^2/12, up to 0.5% at 5 ps against 0.13% in the vco bench: run 1 measures the frequency with
* this deck's own step and options, so the lock voltage it sets already holds that shift. The
* first step stays 2.5 ps wide: with a first step of 4 or 5 ps the deck stopped at it
* (doc/notes/loop-start.md).

* No start is stated here: the bench sets band, vlock, oorest (the amplitude loop's rest) and
* tshift from its own runs at the corner
* (benches/loop.py). The defaults below start nothing: band 0 at 0 V is far from 8.0 GHz.
.param band=0 vlock=0 tshift=0 oorest=0
.param fref=250e6 tper={1/fref} tedge=20p
.param tsw=9n tclose=18n trel=3n tloop=0.505u qkick=0 tfbref=1
* The values that the control script reads.
.csparam vlock={vlock} fref={fref} tper={tper} tedge={tedge} vddv={vdd} vccv={vcc} tloop={tloop}
.csparam tclose={tclose}

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* The reference, 1.2 V CMOS with 20 ps edges; from tsw on, the same wave delayed by tshift.
* From tfbref on (run 1's last window), ref is fb itself: the pump is then on with no phase error
* to act on, so run 1 sees how far enabling the pump moves the oscillator (doc/notes/loop-rest-offset.md).
vra ra 0 pulse(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
vrb rb 0 pulse(0 {vdd} {tper/2+tshift} {tedge} {tedge} {tper/2-tedge} {tper})
bref ref 0 v = time < {tsw} ? v(ra) : (time < {tfbref} ? v(rb) : v(fb))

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
+ on on on on on encp on preset divrst lo hi fb fbh fbq clkq vctrl on 0 mon fumarole

* The ADC's load, 150 fF per side.
cadcp outp 0 150f
cadcn outn 0 150f

* Start: C1 and C2 at the lock voltage; the oscillator kicked by 2 mA for 40 ps across its tank
* (an .ic on the tank stops the first step: doc/notes/vco-kick.md).
.ic v(vctrl)={vlock} v(xip.xlpf.nz)={vlock} v(xip.xret.sa)={vdd} v(xip.xvco.oo)={oorest}

* trtol 20 ends the oscillator's rejected points and reltol 2e-3 saves Newton iterations: with the
* 5 ps maximum step the deck costs 29% less than at 4 ps without them. abstol and vntol as every
* 8 GHz deck takes them. The bench's decks keep the default solver: KLU needs twice its Newton
* iterations a point on this circuit (doc/notes/loop-klu.md).
.options trtol=20 reltol=2e-3 abstol=1e-10 vntol=1e-5
ikick xip.tankn xip.tankp pulse(0 2m 0 10p 10p 40p 1)

* Run 1's gain: qkick into C1 and C2 over 1 ns from 16.5 ns, shared as lpf's 62 and 3.9 pF, so
* vctrl steps by qkick/65.9 pF and stays. The mean of vctrl over each window sets the gain, so a
* share that misses by a little costs nothing. Zero in the closed run.
iqc1 0 xip.xlpf.nz pulse(0 {qkick*62/65.9/1n} 16.5n 20p 20p 1n 1)
iqc2 0 vctrl pulse(0 {qkick*3.9/65.9/1n} 16.5n 20p 20p 1n 1)
