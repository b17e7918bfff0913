* vwin: control-voltage window comparators (continuous time, with hysteresis).
*
* Ports (architecture leaf table): vdd gnd en vctrl vlo vhi lo hi
*   lo = 1 when vctrl < vlo (trips on vctrl falling through vlo, releases about 10 mV above it)
*   hi = 1 when vctrl > vhi (trips on vctrl rising through vhi, releases about 9 mV below it)
*   en low: reference current, both comparators and their output stages off; lo and hi held low.
*   vctrl, vlo and vhi see gates only (lv MOS, 4 + 1.6 um2 / 4 + 0.6 um2 on vctrl).
*
* Each comparator: differential pair (weak inversion, about 1 uA tail) with a current-mirror load,
* a class-A gain stage that turns the pair's limited swing into a logic level, inverters and an
* en gate. Hysteresis: the input device on the vctrl side gets an extra slice (M1x) switched in by
* the comparator's own logic output, so the pair balances at vctrl - n VT ln(1 + slice).
* lo uses a pmos pair (inputs near 0.29 V), hi an nmos pair (inputs near 0.91 V).
*
* Measured with hand decks in the bias run folder (tb_vwin_CORNER.sp: vctrl triangle 0-1.2-0 V over
* 400 us, vlo = 0.29 V and vhi = 0.91 V from ideal sources; vl_CORNER.sp: operating points). Trip points
* as "hi rises / hi falls; lo rises / lo falls" in vctrl:
*   tt 27 C:  0.9095 / 0.9008; 0.2888 / 0.2986 V (hysteresis 8.6 and 9.7 mV); supply 8.9 uA (10.7 uW)
*   ss 125 C: 0.9046 / 0.8951; 0.2885 / 0.2991 V (9.4 and 10.6 mV); 7.2 uA
*   ff -40 C: 0.9098 / 0.9024; 0.2890 / 0.2988 V (7.4 and 9.8 mV); 11.4 uA
*   leakage into vctrl: 0.7 pA (en high) and 1.5 pA (en low) at ss 125 C; 23 pA at ff 125 C
*   standby (en low): 83 nA at ff 125 C (0.10 uW); lo and hi below 30 uV
* First-cut failures: doc/notes/vwin-hysteresis.md.

.subckt vwin vdd gnd en vctrl vlo vhi lo hi

* ---- enable
XIe enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIen enb en gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* ---- bias: I = (vdd - Vsg)/R, about 2 uA at tt
XPb pb pb vdd vdd sg13_lv_pmos w=2u l=2u               ; reference diode, long for mirror matching
XRb pb rb gnd rppd w=0.5u l=600u                       ; about 310 kOhm
XSb rb en gnd gnd sg13_lv_nmos w=1u l=0.13u            ; en switch: no current in standby
XPoff pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; standby: pmos bias gate to vdd
XPn nbias pb vdd vdd sg13_lv_pmos w=1u l=2u            ; 1 uA into the nmos bias diode
XNn nbias nbias gnd gnd sg13_lv_nmos w=1u l=2u
XNoff nbias enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u    ; standby: nmos bias gate to 0

* ---- hi comparator (nmos pair, inputs near 0.91 V)
XNth th nbias gnd gnd sg13_lv_nmos w=1u l=2u           ; tail, about 1 uA
XH1 dh1 vctrl th gnd sg13_lv_nmos w=4u l=1u            ; vctrl input, weak inversion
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

* ---- lo comparator (pmos pair, inputs near 0.29 V)
XPtl tl pb vdd vdd sg13_lv_pmos w=2u l=2u              ; tail, about 2 uA
XL1 dl1 vctrl tl vdd sg13_lv_pmos w=4u l=1u            ; vctrl input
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

* ---- estimated wire loads
Cw_vctrl vctrl gnd 20f ; estimated wire load, 100 um at 2 fF/10 um
Cw_lo lo gnd 40f ; estimated wire load, 200 um at 2 fF/10 um
Cw_hi hi gnd 40f ; estimated wire load, 200 um at 2 fF/10 um
.ends vwin
