* Loop of the fitted model, woken from standby: included after its parameters.
* Parameters: fref tfirst (ref's first rising crossing) ten (the PFD and pump's enable)
* vwake (vctrl after the droop) phase0 fnom, the band table v1-v3 f1-f3, r c1 c2 leak,
* tstep dstep (ref's edges from tstep on are dstep later), and iup idn treset tgate for model/pfdcp.sp.
* tstep must fall where ref is low on both waves.
vra ra 0 pulse(0 1 {tfirst-10p} 20p 20p {0.5/fref-20p} {1/fref})
vrb rb 0 pulse(0 1 {tfirst-10p+dstep} 20p 20p {0.5/fref-20p} {1/fref})
bref ref 0 v = time < {tstep} ? v(ra) : v(rb)
ven en 0 pwl(0 0 {ten} 0 {ten+10p} 1)
xpfdcp ref fb en vctrl model_pfdcp

* The band code is fixed by the table, and the dividers run from the start.
vrun run 0 1
nvco vctrl fb xph 0 0 0 0 run model_vco
.model model_vco fumarole_vco v1={v1} v2={v2} v3={v3} f1={f1} f2={f2} f3={f3}
+ fnom={fnom} ratio=32 phase0={phase0} sharp=4

nlpf vctrl nz 0 model_lpf
.model model_lpf fumarole_lpf r={r} c1={c1} c2={c2} leak={leak}

* Standby left C1 and C2 at the drooped voltage.
.ic v(vctrl)={vwake} v(nz)={vwake} v(xph)=0
