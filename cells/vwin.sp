.subckt vwin vdd gnd en vctrl vlo vhi lo hi

* ENABLE
XIe enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIen enb en gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* BIAS
XPb pb pb vdd vdd sg13_lv_pmos w=2u l=2u               ; reference diode, long for mirror matching
XRb pb rb gnd rppd w=0.5u l=600u                       ; about 310 kOhm: (vdd - Vsg)/R is about 2 uA
XSb rb en gnd gnd sg13_lv_nmos w=1u l=0.13u            ; en switch: no current in standby
XPoff pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; standby: pmos bias gate to vdd
XPn nbias pb vdd vdd sg13_lv_pmos w=1u l=2u            ; 1 uA into the nmos bias diode
XNn nbias nbias gnd gnd sg13_lv_nmos w=1u l=2u
XNoff nbias enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u    ; standby: nmos bias gate to 0

* HI COMPARATOR
XNth th nbias gnd gnd sg13_lv_nmos w=1u l=2u           ; tail, about 1 uA
XH1 dh1 vctrl th gnd sg13_lv_nmos w=4u l=1u            ; vctrl input, weak inversion; nmos for inputs near 0.91 V
XH1x dh1x vctrl th gnd sg13_lv_nmos w=1.6u l=1u        ; hysteresis slice (+40% when hi = 1)
XH1s dh1 hi dh1x gnd sg13_lv_nmos w=0.5u l=0.13u       ; switched in by hi
XH2 oh vhi th gnd sg13_lv_nmos w=4u l=1u               ; vhi input
XH3 dh1 dh1 vdd vdd sg13_lv_pmos w=1u l=2u             ; mirror load
XH4 oh dh1 vdd vdd sg13_lv_pmos w=1u l=2u
XHi1 hb oh vdd vdd sg13_lv_pmos w=1u l=1u              ; class-A stage: oh swings only 0.5-1.1 V
XHi2 hb nbias gnd gnd sg13_lv_nmos w=1u l=2u           ; 1 uA load
XHj1 hbi hb vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; two inverters square the edges
XHj2 hbi hb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XHk1 hbb hbi vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XHk2 hbb hbi gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XHn1 hn1 hbb vdd vdd sg13_lv_pmos w=1u l=0.13u         ; hi = NOR(hbb, enb)
XHn2 hi enb hn1 vdd sg13_lv_pmos w=1u l=0.13u
XHn3 hi hbb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XHn4 hi enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* LO COMPARATOR
XPtl tl pb vdd vdd sg13_lv_pmos w=2u l=2u              ; tail, about 2 uA
XL1 dl1 vctrl tl vdd sg13_lv_pmos w=4u l=1u            ; vctrl input; pmos for inputs near 0.29 V
XL1x dl1x vctrl tl vdd sg13_lv_pmos w=0.6u l=1u        ; hysteresis slice (+15% when lo = 1)
XL1s dl1 lo dl1x gnd sg13_lv_nmos w=0.5u l=0.13u       ; switched in by lo
XL2 ol vlo tl vdd sg13_lv_pmos w=4u l=1u               ; vlo input
XL3 dl1 dl1 gnd gnd sg13_lv_nmos w=1u l=2u             ; mirror load
XL4 ol dl1 gnd gnd sg13_lv_nmos w=1u l=2u
XLi1 lb pb vdd vdd sg13_lv_pmos w=1u l=2u              ; class-A stage load, about 1 uA
XLi2 lb ol gnd gnd sg13_lv_nmos w=1u l=1u              ; ol swings only 0-0.8 V
XLj1 lbb lb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XLj2 lbb lb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XLn1 ln1 lbb vdd vdd sg13_lv_pmos w=1u l=0.13u         ; lo = NOR(lbb, enb)
XLn2 lo enb ln1 vdd sg13_lv_pmos w=1u l=0.13u
XLn3 lo lbb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XLn4 lo enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* ESTIMATED WIRE LOADS
Cw_vctrl vctrl gnd 20f ; estimated wire load, 100 um at 2 fF/10 um
Cw_lo lo gnd 40f ; estimated wire load, 200 um at 2 fF/10 um
Cw_hi hi gnd 40f ; estimated wire load, 200 um at 2 fF/10 um
.ends vwin
