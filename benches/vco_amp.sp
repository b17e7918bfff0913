* fumarole-clock: the oscillator's amplitude loop after en rises, with the bias cell, and its answer to a small step (design aid, not a signoff bench)
* en rises at 5 ns on the bias cell and the oscillator together, both from standby (oo at vdd),
* code 15 at vctrl 0.25 V, where the full tail gives the least excess over the set swing. The
* supplies are the corner's own and vbn_cml and itap come from the bias cell as it starts. At
* 650 ns a 2 uA step into vpd lowers the set swing by about 4%, so oo rises, and its overshoot
* gives the loop's damping. The swing still creeps by about 0.3% in 25 ns at 350 ns (ss, 125 C),
* so the settled swing is read just before the step.
* Run: make vco-amp CORNER=ss TEMP=125 (writes build/vco_amp_ss_125/; doc/vco.md).

.include header.sp

vcc vcc 0 {vcc}
vccvco vccvco 0 {vcc}
vdd vdd 0 {vdd}
vctrl vctrl 0 0.25
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
ven en 0 pwl(0 0 5n 0 5.1n {vdd})
xvco vccvco vdd 0 vctrl b0 b1 b2 b3 en tankp tankn outp outn vbn_cml itap vco
xcoil tankp tankn vccvco coil

* BIAS CELL
* The pump's references are fed from vdd and vset, vlo and vhi are left open, as in the vco bench.
xbias vdd vcc 0 en vbn_cml icpr iampr vset vlo vhi vbn_div vbn_div6 itap bias
vicpr icpr 0 {vdd}
viampr iampr 0 {vdd}

* BUFFER LOAD
xdiv2 vcc 0 outp outn 0 d2p d2n vbn_cml cml_div2 k=1 lef=0.5
cd2p d2p 0 5f
cd2n d2n 0 5f
xdiv3 vcc 0 outp outn vdd d3p d3n vbn_cml div3
cd3p d3p 0 5f
cd3n d3n 0 5f

* SET-POINT STEP
istep 0 xvco.vpd pwl(0 0 650n 0 651n 2u)

.options abstol=1e-10 vntol=1e-5
.save v(tankp) v(tankn) v(xvco.oo) v(vbn_cml) v(xvco.vpd) v(xvco.er)

.control
tran 4p 800n 0 4p
let vd = v(tankp) - v(tankn)
let detector = v(xvco.vpd) - v(xvco.er)
meas tran vbn_end avg v(vbn_cml) from=600n to=650n
meas tran vbn_late when v(vbn_cml)=vbn_end*0.99 rise=1
echo "vbn_cml $&vbn_end V, within 1% from $&vbn_late s"
meas tran final pp vd from=646n to=648n
let t = 25n
while t < 800n
  let t0 = t - 2n
  meas tran swing pp vd from=$&t0 to=$&t
  meas tran oo avg v(xvco.oo) from=$&t0 to=$&t
  meas tran error avg detector from=$&t0 to=$&t
  echo "t $&t swing $&swing oo $&oo error $&error"
  let t = t + 25n
end
* The last time a 2 ns window's swing lay 1% or more from its value at 648 ns.
let t = 35n
let settled = 0
while t < 649n
  let t0 = t - 2n
  meas tran swing pp vd from=$&t0 to=$&t
  if abs(swing - final) >= 0.01 * final
    let settled = t
  end
  let t = t + 2n
end
let after_en = settled - 5n
echo "settled_1pct_after_en $&after_en s (final $&final Vppd)"
let t = 652n
while t < 750n
  meas tran oo find v(xvco.oo) at=$&t
  echo "step $&t oo $&oo"
  let t = t + 4n
end
meas tran oo_before avg v(xvco.oo) from=640n to=650n
meas tran oo_peak max v(xvco.oo) from=650n to=800n
meas tran oo_after avg v(xvco.oo) from=780n to=800n
let overshoot = (oo_peak - oo_after) / (oo_after - oo_before)
echo "oo_overshoot $&overshoot"
.endc
.end
