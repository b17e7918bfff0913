* fumarole-clock: the window comparators' trip points on a slow vctrl triangle (design aid, not a signoff bench)
* vctrl runs from 0 to 1.2 V and back over 400 us, with vlo = 0.29 V and vhi = 0.91 V from ideal
* sources and en high. Trip points are values of vctrl where lo or hi crosses vdd/2.
* Run: make vwin-trip CORNER=tt TEMP=27 (writes build/vwin_trip_tt_27/; doc/vwin.md).

.include header.sp

vdd vdd 0 {vdd}
ven en 0 {vdd}
vlo vlo 0 0.29
vhi vhi 0 0.91
vc vctrl 0 pwl(0 0 200u 1.2 400u 0)
xw vdd 0 en vctrl vlo vhi lo hi vwin
.csparam vhalf={vdd/2}

.control
tran 10n 400u 0 20n
meas tran hi_rises find v(vctrl) when v(hi)=$&vhalf rise=1
meas tran hi_falls find v(vctrl) when v(hi)=$&vhalf fall=1
meas tran lo_falls find v(vctrl) when v(lo)=$&vhalf fall=1
meas tran lo_rises find v(vctrl) when v(lo)=$&vhalf rise=1
meas tran supply avg i(vdd) from=90u to=110u
let hyst_hi_mv = 1000*(hi_rises - hi_falls)
let hyst_lo_mv = 1000*(lo_falls - lo_rises)
let supply_ua = -1e6*supply
echo "trip hi_rises = $&hi_rises"
echo "trip hi_falls = $&hi_falls"
echo "trip lo_rises = $&lo_rises"
echo "trip lo_falls = $&lo_falls"
echo "trip hyst_hi_mv = $&hyst_hi_mv"
echo "trip hyst_lo_mv = $&hyst_lo_mv"
echo "trip supply_ua = $&supply_ua"
.endc
.end
