.subckt vco vcc vdd gnd vctrl b0 b1 b2 b3 en tankp tankn outp outn vbn_cml itap

* ENABLE
XMen_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u     ; small inverter
XMen_n enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* GATED CML BIAS
XMpass vbf enb vbn_cml vdd sg13_lv_pmos w=4u l=0.13u ng=2    ; buffer tails and the loop's sinks, under 10 uA of base current
XMoff vbf enb gnd gnd sg13_lv_nmos w=1u l=0.13u              ; en low: every sink off
Xcvbf vbf gnd cap_cmim w=10u l=10u

* BASE BIAS
* One ladder sets both base levels. The pair's bases sit at vbb, low enough that the collector's
* trough stays 0.4 V above the emitter hot; the buffer's followers sit at vbo, which the
* dividers' input level needs.
Xrbb_t vcc vbo gnd rppd w=1u l=3.7u                           ; 1.0 kohm: vbo = 0.92 vcc
Xrbb_m vbo vbb gnd rppd w=1u l=3.7u                           ; 1.0 kohm: vbb = 0.84 vcc
Xrbb_b vbb vbb_sw gnd rppd w=1u l=40u                         ; 10.5 kohm: 0.2 mA, 1.7 kohm at vbb against the pair's base current
XMbb_sw vbb_sw en gnd gnd sg13_hv_nmos w=4u l=0.45u           ; hv: sees vcc when off; ladder off in standby
Xcvbb vbb gnd cap_cmim w=20u l=20u                            ; 0.6 pF: AC ground for the base resistors
Xcvbo vbo gnd cap_cmim w=14u l=14u                            ; 0.3 pF

* CORE
* The bases are coupled through capacitors (k about 0.44) and biased at vbb, so each base swings
* less than its collector and the pair stays out of saturation at the loop's settled swing.
XQ1 tankp bp ep gnd npn13G2 Nx=4
XQ2 tankn bn ep gnd npn13G2 Nx=4
Xcc1 tankn bp cap_cmim w=6.1u l=6.1u                          ; k 0.44 at ss, 125 C against the pair and the followers' coupling (5.8u gave 0.42)
Xcc2 tankp bn cap_cmim w=6.1u l=6.1u
Xrce ep ec gnd rppd w=8u l=1.5u                               ; 50 ohm: holds the tail's Vce under 1.6 V at ff, 125 C
Xrb1 bp vbb gnd rppd w=1u l=19u                               ; 5 kohm: DC path only
Xrb2 bn vbb gnd rppd w=1u l=19u
XQt1 ec vbt et1 gnd npn13G2 Nx=8                              ; 16 units in two devices: about 7.5 mA at start, 2-4 mA settled
Xret1 et1 gnd gnd rppd w=1u l=0.5u m=8
XQt2 ec vbt et2 gnd npn13G2 Nx=8
Xret2 et2 gnd gnd rppd w=1u l=0.5u m=8

* AMPLITUDE DETECTOR
* The replica follows the bases' mean, not vbb, because the pair's base current and its rectified
* swing pull the bases' DC down by up to 0.1 V (at vbb the loop railed at ss, 125 C).
XQd1 vcc bp vpk gnd npn13G2 Nx=1 selft=0                      ; followers on both bases charge vpk to the upper peak
XQd2 vcc bn vpk gnd npn13G2 Nx=1 selft=0
Xcpk vpk gnd cap_cmim w=10u l=10u
Xrpk vpk vpd gnd rppd w=1u l=16.5u                            ; sets the swing: at rest vpk sits this drop (0.15 V at 27 C) above er
XQpk vpd vbf epk gnd npn13G2 Nx=1 selft=0                     ; flat part of the bleed, about 11 uA
Xrepk epk gnd gnd rppd w=1u l=59u
Xrcm1 bp bcm gnd rppd w=0.5u l=40u                            ; 21 kohm a side: the bases' mean, which falls as the swing grows
Xrcm2 bn bcm gnd rppd w=0.5u l=40u
Xccm bcm gnd cap_cmim w=8u l=8u
XQr vcc bcm er gnd npn13G2 Nx=1 selft=0                       ; replica follower at the bases' mean
XQrs er vbf ers gnd npn13G2 Nx=1 selft=0
Xrers ers gnd gnd rppd w=1u l=16u

* SET POINT
* The detector's gain from swing to drop falls as it warms, so with a flat drop the swing rose 25%
* from -40 to 125 C. Most of the bleed is half a Vbe over a resistor, so the drop falls with
* temperature (about -0.22 mV/K) and holds the swing.
XPq vq smax vcc vcc sg13_hv_pmos w=3u l=1u                    ; about 30 uA from the tail reference, off in standby
Xrm1 vq qb gnd rppd w=0.5u l=38u                              ; 20 kohm over 40 kohm: vq = 1.5 Vbe
Xrm2 qb gnd gnd rppd w=0.5u l=76u
XQm vq qb gnd gnd npn13G2 Nx=1 selft=0
XQvb vpd vq evb gnd npn13G2 Nx=1 selft=0                      ; about 30 uA at 27 C, falling with Vbe
Xrevb evb gnd gnd rppd w=1u l=51u                             ; 13 kohm under half a Vbe

* AMPLITUDE AMPLIFIER
XMa1 a1 vpd atail gnd sg13_hv_nmos w=10u l=2u                ; hv: the inputs sit near vcc/2
XMa2 oo er atail gnd sg13_hv_nmos w=10u l=2u
Xrat atail asw gnd rppd w=1u l=20u                            ; 5 kohm, 30 uA at ss, -40 C: oo slews 1 V in about 0.1 us
XMa_sw asw en gnd gnd sg13_hv_nmos w=2u l=0.45u
XMa3 a1 a1 vcc vcc sg13_hv_pmos w=4u l=2u
XMa4 oo a1 vcc vcc sg13_hv_pmos w=4u l=2u
Xcoo oo gnd cap_cmim w=36u l=36u                              ; 1.9 pF: dominant pole of the amplitude loop
* In standby oo is held at vdd, where mdiv takes nearly all of the reference, so the tail starts low
* and the amplifier slews oo down while its error is large. From 0 V the loop crossed mdiv's
* threshold on an error of 10 mV and had not settled 0.3 us after en at ss, 125 C, code 15.
XMoo oo en vdd vdd sg13_lv_pmos w=1u l=0.13u

* TAIL REFERENCE
* A fixed current feeds the diode at vbt and mdiv, driven by oo, takes part of it away. The tail
* then never exceeds its start-up current, whatever oo does.
XQs smax vbf es gnd npn13G2 Nx=1 selft=0                      ; about 0.1 mA
Xres es gnd gnd rppd w=1u l=5.5u
XPs smax smax vcc vcc sg13_hv_pmos w=10u l=1u
XPm vbt smax vcc vcc sg13_hv_pmos w=30u l=1u                  ; 3x: about 0.3 mA into the diode
XQref vbt vbt eref gnd npn13G2 Nx=1 selft=0
Xreref eref gnd gnd rppd w=1u l=1.5u                          ; three units of emitter resistance: the tail runs at about 25 times the diode
XMdiv vbt oo gnd gnd sg13_hv_nmos w=16u l=1u                  ; oo rests near 1.05 V
XMvbt vbt enb gnd gnd sg13_lv_nmos w=1u l=0.13u
Xcvbt vbt gnd cap_cmim w=15u l=15u

* BUFFER
* The followers' bases are coupled from the pair's bases and biased at vbo of their own.
Xcf1 bn fbn cap_cmim w=10u l=10u                              ; 0.15 pF against about 15 fF at the follower's base
Xcf2 bp fbp cap_cmim w=10u l=10u
Xrf1 fbn vbo gnd rppd w=1u l=19u                              ; 5 kohm: corner near 0.2 GHz
Xrf2 fbp vbo gnd rppd w=1u l=19u
XQe1 vcc fbn outp gnd npn13G2 Nx=1                            ; bn follows tankp, so it drives outp
XQe2 vcc fbp outn gnd npn13G2 Nx=1
* Each tail is two separate units: the kit draws an HBT's mismatch once an instance, and the
* tails' current mismatch sets the falling edges at div3's clock (duty bench, doc/div3.md).
XQbt1a outp vbf ebt1a gnd npn13G2 Nx=1                        ; 2 units a side: 1.0 mA, slews 60 fF at 16 V/ns
Xrebt1a ebt1a gnd gnd rppd w=1u l=0.5u
XQbt1b outp vbf ebt1b gnd npn13G2 Nx=1
Xrebt1b ebt1b gnd gnd rppd w=1u l=0.5u
XQbt2a outn vbf ebt2a gnd npn13G2 Nx=1
Xrebt2a ebt2a gnd gnd rppd w=1u l=0.5u
XQbt2b outn vbf ebt2b gnd npn13G2 Nx=1
Xrebt2b ebt2b gnd gnd rppd w=1u l=0.5u

* BANK LEVELS
Xrlv_t vdd voff gnd rppd w=1u l=82u                           ; 21 kohm: voff = vdd/2
Xrlv_m voff von gnd rppd w=1u l=68u                           ; von about 0.1 V: the on switch's drain stays above gnd
Xrlv_b von vlv_sw gnd rppd w=1u l=13.5u
XMlv_sw vlv_sw en gnd gnd sg13_lv_nmos w=2u l=0.13u           ; ladder off in standby
Xcvoff voff gnd cap_cmim w=10u l=10u
Xcvon von gnd cap_cmim w=10u l=10u

* BAND BANK
XMi0p b0n b0 voff voff sg13_lv_pmos w=1u l=0.13u
XMi0n b0n b0 von gnd sg13_lv_nmos w=0.5u l=0.13u
XC0p tankp s0p cap_cmim w=4.2u l=4.2u
XC0n tankn s0n cap_cmim w=4.2u l=4.2u
XMs0 s0p b0 s0n gnd sg13_lv_nmos w=8u l=0.13u ng=4           ; differential switch; off at Vgs = -vdd/2
XR0p s0p b0n gnd rppd w=0.5u l=40u                            ; to the bit's complement: von on, voff off
XR0n s0n b0n gnd rppd w=0.5u l=40u

XMi1p b1n b1 voff voff sg13_lv_pmos w=1u l=0.13u
XMi1n b1n b1 von gnd sg13_lv_nmos w=0.5u l=0.13u
XC1p tankp s1p cap_cmim w=4.12u l=4.12u m=2       ; b1..b3 units trimmed 4-7% in area: untrimmed weights 2.08, 4.25, 8.59
XC1n tankn s1n cap_cmim w=4.12u l=4.12u m=2
XMs1 s1p b1 s1n gnd sg13_lv_nmos w=16u l=0.13u ng=8
XR1p s1p b1n gnd rppd w=0.5u l=40u
XR1n s1n b1n gnd rppd w=0.5u l=40u

XMi2p b2n b2 voff voff sg13_lv_pmos w=1u l=0.13u
XMi2n b2n b2 von gnd sg13_lv_nmos w=0.5u l=0.13u
XC2p tankp s2p cap_cmim w=4.07u l=4.07u m=4
XC2n tankn s2n cap_cmim w=4.07u l=4.07u m=4
XMs2 s2p b2 s2n gnd sg13_lv_nmos w=32u l=0.13u ng=16
XR2p s2p b2n gnd rppd w=0.5u l=40u
XR2n s2n b2n gnd rppd w=0.5u l=40u

XMi3p b3n b3 voff voff sg13_lv_pmos w=1u l=0.13u
XMi3n b3n b3 von gnd sg13_lv_nmos w=0.5u l=0.13u
XC3p tankp s3p cap_cmim w=4.05u l=4.05u m=8
XC3n tankn s3n cap_cmim w=4.05u l=4.05u m=8
XMs3 s3p b3 s3n gnd sg13_lv_nmos w=64u l=0.13u ng=32
XR3p s3p b3n gnd rppd w=0.5u l=40u
XR3n s3n b3n gnd rppd w=0.5u l=40u

* VARACTOR
* Each slice's gate sits at its own tap of the ladder below, so the three C-V steps fall at vctrl
* of about 0.25, 0.60 and 0.95 V and add to a flat slope.
XMv1p vctrl gv1p vctrl gnd sg13_hv_nmos w=17u l=0.45u ng=8 rfmode=1   ; w=17u for Kvco near 230 MHz/V (doc/vco.md)
XMv1n vctrl gv1n vctrl gnd sg13_hv_nmos w=17u l=0.45u ng=8 rfmode=1
XMv2p vctrl gv2p vctrl gnd sg13_hv_nmos w=17u l=0.45u ng=8 rfmode=1
XMv2n vctrl gv2n vctrl gnd sg13_hv_nmos w=17u l=0.45u ng=8 rfmode=1
XMv3p vctrl gv3p vctrl gnd sg13_hv_nmos w=17u l=0.45u ng=8 rfmode=1
XMv3n vctrl gv3n vctrl gnd sg13_hv_nmos w=17u l=0.45u ng=8 rfmode=1
XCv1p tankp gv1p cap_cmim w=12u l=12u                         ; 0.22 pF, about 4x the slice's 47 fF
XCv1n tankn gv1n cap_cmim w=12u l=12u
XCv2p tankp gv2p cap_cmim w=12u l=12u
XCv2n tankn gv2n cap_cmim w=12u l=12u
XCv3p tankp gv3p cap_cmim w=12u l=12u
XCv3n tankn gv3n cap_cmim w=12u l=12u
XRv1p gv1p vt1 gnd rppd w=0.5u l=40u                          ; 21 kohm gate feeds
XRv1n gv1n vt1 gnd rppd w=0.5u l=40u
XRv2p gv2p vt2 gnd rppd w=0.5u l=40u
XRv2n gv2n vt2 gnd rppd w=0.5u l=40u
XRv3p gv3p itap gnd rppd w=0.5u l=40u
XRv3n gv3n itap gnd rppd w=0.5u l=40u

* TAP LADDER
* itap is a current from the bias reference, so the drops between taps do not follow vcc. The
* diode at the foot is the slices' own device type and moves every tap with their threshold.
Xrl3 itap vt2 gnd rppd w=1u l=29.5u                           ; 7.6 kohm at 45 uA: the top tap is itap itself
Xrl2 vt2 vt1 gnd rppd w=1u l=28u
Xrl1 vt1 vtd gnd rppd w=1u l=16u                              ; vt1 about 0.98 V at tt
XMtd vtd vtd vl_sw gnd sg13_hv_nmos w=40u l=0.45u             ; near weak inversion: tracks the threshold over temperature (10u tracked half as well)
XMl_sw vl_sw en gnd gnd sg13_hv_nmos w=4u l=0.45u             ; off in standby
Xcvt1 vt1 gnd cap_cmim w=10u l=10u
Xcvt2 vt2 gnd cap_cmim w=10u l=10u
Xcvt3 itap gnd cap_cmim w=10u l=10u

* FIXED TANK CAPACITANCE
XCfix tankp tankn cap_cmim w=15.7u l=15.7u                    ; band centre: 0.37 pF differential, 0.74 pF a side; 15.3u left 0.5% to band_low at ff, -40 C

* ESTIMATED WIRE LOADS
Cw_tankp tankp gnd 40f   ; estimated wire load, 200 um at 2 fF/10 um
Cw_tankn tankn gnd 40f   ; estimated wire load, 200 um at 2 fF/10 um
Cw_bp bp gnd 6f          ; estimated wire load, 30 um at 2 fF/10 um
Cw_bn bn gnd 6f          ; estimated wire load, 30 um at 2 fF/10 um
Cw_fbp fbp gnd 4f        ; estimated wire load, 20 um at 2 fF/10 um
Cw_fbn fbn gnd 4f        ; estimated wire load, 20 um at 2 fF/10 um
Cw_outp outp gnd 20f     ; estimated wire load, 100 um at 2 fF/10 um
Cw_outn outn gnd 20f     ; estimated wire load, 100 um at 2 fF/10 um
Cw_ec ec gnd 6f          ; estimated wire load, 30 um at 2 fF/10 um
Cw_oo oo gnd 4f          ; estimated wire load, 20 um at 2 fF/10 um
.ends vco
