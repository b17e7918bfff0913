* fumarole-clock: the vctrl test point (top/fumarole.sp, vmon), leakage and resistance (design aid, not a signoff bench)
* Six copies off (en low) with vctrl at 0.25, 0.60 and 0.95 V and the pin at gnd or vdd, for the
* current that the test point puts into vctrl (positive into vctrl), and three copies on with the
* pin 10 mV above vctrl, for the resistance from vctrl to the pin. Operating points at -40, 27
* and 125 C. Run: make vctrl-mon CORNER=ff (writes build/vctrl_mon_ff/; doc/interfaces.md).

.include header.sp

vdd vdd 0 {vdd}
voff off 0 0
von on 0 {vdd}

* OFF, PIN LOW
vcl25 cl25 0 0.25
vml25 vl25 cl25 0
xl25 vdd 0 off vl25 0 vmon
vcl60 cl60 0 0.60
vml60 vl60 cl60 0
xl60 vdd 0 off vl60 0 vmon
vcl95 cl95 0 0.95
vml95 vl95 cl95 0
xl95 vdd 0 off vl95 0 vmon

* OFF, PIN HIGH
vch25 ch25 0 0.25
vmh25 vh25 ch25 0
xh25 vdd 0 off vh25 vdd vmon
vch60 ch60 0 0.60
vmh60 vh60 ch60 0
xh60 vdd 0 off vh60 vdd vmon
vch95 ch95 0 0.95
vmh95 vh95 ch95 0
xh95 vdd 0 off vh95 vdd vmon

* ON
vco25 vo25 0 0.25
vpo25 po25 0 0.26
xo25 vdd 0 on vo25 po25 vmon
vco60 vo60 0 0.60
vpo60 po60 0 0.61
xo60 vdd 0 on vo60 po60 vmon
vco95 vo95 0 0.95
vpo95 po95 0 0.96
xo95 vdd 0 on vo95 po95 vmon

.control
foreach tc -40 27 125
  option temp=$tc
  op
  let l1 = i(vml25)*1e12
  let l2 = i(vml60)*1e12
  let l3 = i(vml95)*1e12
  let h1 = i(vmh25)*1e12
  let h2 = i(vmh60)*1e12
  let h3 = i(vmh95)*1e12
  echo "leak_pA at $tc C, pin low: $&l1 $&l2 $&l3"
  echo "leak_pA at $tc C, pin high: $&h1 $&h2 $&h3"
  let r1 = 0.01/abs(i(vpo25))/1e3
  let r2 = 0.01/abs(i(vpo60))/1e3
  let r3 = 0.01/abs(i(vpo95))/1e3
  echo "on_kohm at $tc C: $&r1 $&r2 $&r3"
end
.endc
.end
