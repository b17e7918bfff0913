.subckt vco vcc vdd gnd vctrl b0 b1 b2 b3 en tankp tankn outp outn vbn_cml

* ENABLE
XMen_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u     ; small inverter, drives two gates
XMen_n enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* TAIL BASE
XMpass vbt enb vbn_cml vdd sg13_lv_pmos w=10u l=0.13u ng=4   ; 14 tail emitters' base current (~20 uA) drops < 2 mV
XMoff vbt enb gnd gnd sg13_lv_nmos w=1u l=0.13u               ; en low: tails off, base at gnd
Xcvbt vbt gnd cap_cmim w=15u l=15u                            ; 0.35 pF: holds vbt against the tails' RF base current

* PAIR BASE BIAS
Xrbb_t vcc vbb gnd rppd w=1u l=7.5u                           ; 2.0 kohm: vbb = 0.92 vcc, about vcc - 0.2 V
Xrbb_b vbb vbb_sw gnd rppd w=1u l=88u                         ; 23 kohm: 0.1 mA divider, 16 uA of base current drops 30 mV
XMbb_sw vbb_sw en gnd gnd sg13_hv_nmos w=2u l=0.45u           ; hv: sees vcc when off; divider off in standby
Xcvbb vbb gnd cap_cmim w=20u l=20u                            ; 0.6 pF: AC ground for the base resistors

* CORE
* The bases are coupled through capacitors (k about 0.45) and biased at vbb, so each base swings
* less than its collector and the pair stays out of hard saturation.
XQ1 tankp bp ec gnd npn13G2 Nx=4                              ; 2.5 mA a side on average, 5 mA peak: ~1.2 mA an emitter at peak
XQ2 tankn bn ec gnd npn13G2 Nx=4
Xcc1 tankn bp cap_cmim w=5u l=5u                              ; ~45 fF into the base (Cpi + Cmu of the pair): buffer at ~0.42 of the tank
Xcc2 tankp bn cap_cmim w=5u l=5u
Xrb1 bp vbb gnd rppd w=1u l=19u                               ; 5 kohm: DC path only (k^2-scaled shunt ~ 14 kohm on the tank)
Xrb2 bn vbb gnd rppd w=1u l=19u
XQt1 ec vbt et1 gnd npn13G2 Nx=5                              ; tail of 10 units (5.1 mA) in two devices; 8 were too few (doc/notes/vco-swing.md)
Xret1 et1 gnd gnd rppd w=1u l=0.5u m=5
XQt2 ec vbt et2 gnd npn13G2 Nx=5
Xret2 et2 gnd gnd rppd w=1u l=0.5u m=5

* BUFFER
XQe1 vcc bn outp gnd npn13G2 Nx=1                             ; bn follows tankp, so it drives outp
XQe2 vcc bp outn gnd npn13G2 Nx=1
XQbt1 outp vbt ebt1 gnd npn13G2 Nx=2                          ; 2 units: 1.0 mA, slews 60 fF at 16 V/ns
Xrebt1 ebt1 gnd gnd rppd w=1u l=0.5u m=2
XQbt2 outn vbt ebt2 gnd npn13G2 Nx=2
Xrebt2 ebt2 gnd gnd rppd w=1u l=0.5u m=2

* BAND BANK
XMi0p b0n b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMi0n b0n b0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XC0p tankp s0p cap_cmim w=4.2u l=4.2u
XC0n tankn s0n cap_cmim w=4.2u l=4.2u
XMs0 s0p b0 s0n gnd sg13_lv_nmos w=8u l=0.13u ng=4           ; differential switch; off at Vgs = -vdd
XR0p s0p b0n gnd rppd w=0.5u l=40u                            ; to the bit's complement: 0 V on, vdd off (junctions reverse biased)
XR0n s0n b0n gnd rppd w=0.5u l=40u

XMi1p b1n b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMi1n b1n b1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XC1p tankp s1p cap_cmim w=4.12u l=4.12u m=2       ; b1..b3 units trimmed 4-7% in area: untrimmed weights 2.08, 4.25, 8.59
XC1n tankn s1n cap_cmim w=4.12u l=4.12u m=2
XMs1 s1p b1 s1n gnd sg13_lv_nmos w=16u l=0.13u ng=8
XR1p s1p b1n gnd rppd w=0.5u l=40u
XR1n s1n b1n gnd rppd w=0.5u l=40u

XMi2p b2n b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMi2n b2n b2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XC2p tankp s2p cap_cmim w=4.07u l=4.07u m=4
XC2n tankn s2n cap_cmim w=4.07u l=4.07u m=4
XMs2 s2p b2 s2n gnd sg13_lv_nmos w=32u l=0.13u ng=16
XR2p s2p b2n gnd rppd w=0.5u l=40u
XR2n s2n b2n gnd rppd w=0.5u l=40u

XMi3p b3n b3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMi3n b3n b3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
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
XRv3p gv3p vt3 gnd rppd w=0.5u l=40u
XRv3n gv3n vt3 gnd rppd w=0.5u l=40u

* TAP LADDER
* The taps are 0.36-0.38 V apart, a little wider than one slice's C-V step, so that the steps
* join without a bulge.
Xrl4 vcc vt3 gnd rppd w=1u l=61u                              ; 15.6 kohm, 50 uA: vt3 about 1.72 V
Xrl3 vt3 vt2 gnd rppd w=1u l=29.5u                            ; 7.6 kohm: vt2 about 1.34 V
Xrl2 vt2 vt1 gnd rppd w=1u l=28u                              ; 7.2 kohm: vt1 about 0.98 V
Xrl1 vt1 vl_sw gnd rppd w=1u l=75u                            ; 19.6 kohm
XMl_sw vl_sw en gnd gnd sg13_hv_nmos w=4u l=0.45u             ; off in standby
Xcvt1 vt1 gnd cap_cmim w=10u l=10u
Xcvt2 vt2 gnd cap_cmim w=10u l=10u
Xcvt3 vt3 gnd cap_cmim w=10u l=10u

* FIXED TANK CAPACITANCE
XCfix tankp tankn cap_cmim w=15.7u l=15.7u                    ; band centre: 0.37 pF differential, 0.74 pF a side; 15.3u left 0.5% to band_low at ff, -40 C

* ESTIMATED WIRE LOADS
Cw_tankp tankp gnd 40f   ; estimated wire load, 200 um at 2 fF/10 um
Cw_tankn tankn gnd 40f   ; estimated wire load, 200 um at 2 fF/10 um
Cw_bp bp gnd 6f          ; estimated wire load, 30 um at 2 fF/10 um
Cw_bn bn gnd 6f          ; estimated wire load, 30 um at 2 fF/10 um
Cw_outp outp gnd 20f     ; estimated wire load, 100 um at 2 fF/10 um
Cw_outn outn gnd 20f     ; estimated wire load, 100 um at 2 fF/10 um
Cw_ec ec gnd 6f          ; estimated wire load, 30 um at 2 fF/10 um
.ends vco
