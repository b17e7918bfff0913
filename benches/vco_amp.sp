* fumarole-clock: the oscillator's amplitude loop after en rises, and its answer to a small step (design aid, not a signoff bench)
* en rises at 5 ns with oo from its standby level (0 V), code 7 at vctrl 0.60 V. At 350 ns a 2 uA
* step into vpd lowers the set swing by about 4%, so oo rises, and its overshoot gives the loop's
* damping.
* vbn_cml and itap are held at the bias cell's operating point at tt, 27 C (vco bench's bias deck).
* Run: make vco-amp CORNER=tt TEMP=27 (writes build/vco_amp_tt_27/; doc/vco.md).

.include header.sp
.param vcc=2.5 vbn=0.9481 itap=45u

vcc vcc 0 {vcc}
vccvco vccvco 0 {vcc}
vdd vdd 0 {vdd}
vctrl vctrl 0 0.60
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 0
ven en 0 pwl(0 0 5n 0 5.1n {vdd})
vbn vbn_cml 0 {vbn}
itap vcc itap {itap}
xvco vccvco vdd 0 vctrl b0 b1 b2 b3 en tankp tankn outp outn vbn_cml itap vco
xcoil tankp tankn vccvco coil

* BUFFER LOAD
xdiv2 vcc 0 outp outn 0 d2p d2n vbn_cml cml_div2 k=1 lef=0.5
cd2p d2p 0 5f
cd2n d2n 0 5f
xdiv3 vcc 0 outp outn vdd d3p d3n vbn_cml div3
cd3p d3p 0 5f
cd3n d3n 0 5f

* SET-POINT STEP
istep 0 xvco.vpd pwl(0 0 350n 0 351n 2u)

.options abstol=1e-10 vntol=1e-5
.save v(tankp) v(tankn) v(xvco.oo)

.control
tran 4p 500n 0 4p
let vd = v(tankp) - v(tankn)
let t = 25n
while t < 500n
  let t0 = t - 2n
  meas tran swing pp vd from=$&t0 to=$&t
  meas tran oo avg v(xvco.oo) from=$&t0 to=$&t
  echo "t $&t swing $&swing oo $&oo"
  let t = t + 25n
end
let t = 352n
while t < 450n
  meas tran oo find v(xvco.oo) at=$&t
  echo "step $&t oo $&oo"
  let t = t + 4n
end
meas tran oo_before avg v(xvco.oo) from=340n to=350n
meas tran oo_peak max v(xvco.oo) from=350n to=500n
meas tran oo_after avg v(xvco.oo) from=480n to=500n
let overshoot = (oo_peak - oo_after) / (oo_after - oo_before)
echo "oo_overshoot $&overshoot"
.endc
.end
