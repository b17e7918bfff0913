* vco: npn13G2 cross-coupled LC oscillator core, 4-bit cap_cmim bank, staggered MOS varactor,
* emitter-follower buffer. The coil (top/coil.sp, 0.7 nH differential, Q 10 at 8 GHz) connects to
* tankp, tankn outside this cell and its centre tap to vcc.
*
* Ports: vcc vdd gnd vctrl b0 b1 b2 b3 en tankp tankn outp outn vbn_cml
*   vctrl    0.25-0.95 V; higher vctrl = less varactor capacitance = higher frequency (Kvco > 0).
*            Load on vctrl: the varactors' source/drain (junctions and channel), no DC current
*            but leakage.
*   b3..b0   CMOS band code, b3 the most significant; a higher code adds bank capacitance
*            (lower frequency), about 1% a code at 8 GHz.
*   en       CMOS, active high; low: every tail, the base divider and the varactor tap ladder off.
*   outp/n   emitter followers from the pair's base nodes, in phase with tankp/tankn; common mode
*            vbb - Vbe, about 1.42 V at tt (vcc - 1.08 V). Swing grows with frequency (the coil's
*            Rp goes as f^2): see the figures below.
*   vbn_cml  CML unit tail bias from the bias cell (about 0.94-0.95 V at tt, 27 C).
*
* Supply (tt, 27 C, vbn_cml from the bias cell): vcc 7.4 mA (core tail 10 CML units,
* 5.1 mA; buffer 2 x 2 units, 2.0 mA; base divider 0.1 mA; varactor tap ladder 0.05 mA),
* 18.5 mW; vdd: CMOS inverters only (no static current).
*
* Measured with benches/vco.py run by hand (real cml_div2 and div3 loads, vbn_cml from the bias
* cell's operating point, 16 ns transients; this netlist):
*   tt 27 C, all 16 codes: 7.357-8.635 GHz; steps 93 MHz (code 0-1) to 63 MHz (14-15), smooth;
*     each band spans 1.75-1.86 steps over 0.25-0.95 V, smallest overlap 0.75 step; Kvco
*     205 MHz/V at 8.0 GHz (code 6, vctrl 0.43 V); largest step 0.40 V of vctrl; drift
*     -15 ppm/K (17 and 37 C); buffer 704-1035 mVppd; vco 7.37-7.40 mA from vcc.
*   ss 125 C and ff -40 C, codes 0, 1, 7, 8, 14, 15 only (a copy of the bench with fewer codes):
*     ss 125 C: 7.062-8.307 GHz, overlaps 0.59-0.70 step, buffer 456-762 mVppd, 6.25 mA;
*     ff -40 C: 7.691-8.974 GHz, overlaps 0.77-0.97 step, buffer 925-1142 mVppd, 8.42 mA.
*   Standby (en low, vbn_cml 0 V, operating point): 0.06 uW at ff 125 C; 3 pA into vctrl.
* Known short of the design targets: spans below 2 steps at tt and Kvco 205 against 230 MHz/V
* (the 17 um slices; about 19 um is estimated to give both, not run); the buffer exceeds the 800 mVppd that
* interfaces.md names for CML inputs at high codes' frequencies (up to 1.04 Vppd at tt, 1.14 at ff,
* -40 C). Not measured: phase noise, mismatch, tt and ss at -40 C, tt and ff at 125 C, the Vbc of
* the pair at its peaks.
.subckt vco vcc vdd gnd vctrl b0 b1 b2 b3 en tankp tankn outp outn vbn_cml

* ---- enable: en -> enb (CMOS, vdd) ----
XMen_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u     ; small inverter, drives two gates
XMen_n enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* ---- tail base: vbn_cml through a pmos pass switch, pulled to gnd when en is low ----
XMpass vbt enb vbn_cml vdd sg13_lv_pmos w=10u l=0.13u ng=4   ; 14 tail emitters' base current (~20 uA) drops < 2 mV
XMoff vbt enb gnd gnd sg13_lv_nmos w=1u l=0.13u               ; en low: tails off
Xcvbt vbt gnd cap_cmim w=15u l=15u                            ; 0.35 pF: holds vbt against the tails' RF base current

* ---- pair base bias vbb = 0.92*vcc (about vcc - 0.2 V): DC level of the capacitive base divider ----
Xrbb_t vcc vbb gnd rppd w=1u l=7.5u                           ; 2.0 kohm
Xrbb_b vbb vbb_sw gnd rppd w=1u l=88u                         ; 23 kohm: 0.1 mA divider, 16 uA of base current drops 30 mV
XMbb_sw vbb_sw en gnd gnd sg13_hv_nmos w=2u l=0.45u           ; hv: sees vcc when off; divider off in standby
Xcvbb vbb gnd cap_cmim w=20u l=20u                            ; 0.6 pF: AC ground for the base resistors

* ---- core: cross-coupled pair, bases capacitively coupled (k about 0.45) from vbb = vcc - 0.2 V, so
* the base swings less than the collector and the pair stays out of hard saturation (Vbc at the
* peaks estimated from the tank and buffer swings: about 0.45 V at tt code 15 up to about 0.7 V at
* ff, -40 C, code 0, soft saturation; not probed directly) ----
XQ1 tankp bp ec gnd npn13G2 Nx=4                              ; 2.5 mA a side on average, 5 mA peak: ~1.2 mA an emitter at peak
XQ2 tankn bn ec gnd npn13G2 Nx=4
Xcc1 tankn bp cap_cmim w=5u l=5u                              ; ~45 fF into the base (Cpi + Cmu of the pair): buffer at ~0.42 of the tank
Xcc2 tankp bn cap_cmim w=5u l=5u
Xrb1 bp vbb gnd rppd w=1u l=19u                               ; 5 kohm: DC path only (k^2-scaled shunt ~ 14 kohm on the tank)
Xrb2 bn vbb gnd rppd w=1u l=19u
* tail: 10 CML units (interfaces.md), 5.1 mA, as two devices of 5 (k <= 8 a device): 1.4-2.3 Vppd on
* the 0.7 nH tank; 8 units left the buffer below 400 mVppd at ss, 125 C, code 15 (doc/notes/vco-swing.md)
XQt1 ec vbt et1 gnd npn13G2 Nx=5
Xret1 et1 gnd gnd rppd w=1u l=0.5u m=5
XQt2 ec vbt et2 gnd npn13G2 Nx=5
Xret2 et2 gnd gnd rppd w=1u l=0.5u m=5

* ---- buffer: emitter followers from the base nodes (k-scaled tank swing, DC vbb - Vbe) ----
* bn follows tankp, so bn drives outp.
XQe1 vcc bn outp gnd npn13G2 Nx=1
XQe2 vcc bp outn gnd npn13G2 Nx=1
XQbt1 outp vbt ebt1 gnd npn13G2 Nx=2                          ; 2 units: 1.0 mA, slews 60 fF at 16 V/ns
Xrebt1 ebt1 gnd gnd rppd w=1u l=0.5u m=2
XQbt2 outn vbt ebt2 gnd npn13G2 Nx=2
Xrebt2 ebt2 gnd gnd rppd w=1u l=0.5u m=2

* ---- band bank: per bit, a cap_cmim from each tank node to a switch node, a differential lv nmos
* switch between the two, and rppd pulls to the bit's complement (0 V when on, vdd when off:
* the switch is then at Vgs = -vdd and its junctions reverse biased). Unit: C 4.2u x 4.2u, W 8 um.
XMi0p b0n b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMi0n b0n b0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XC0p tankp s0p cap_cmim w=4.2u l=4.2u
XC0n tankn s0n cap_cmim w=4.2u l=4.2u
XMs0 s0p b0 s0n gnd sg13_lv_nmos w=8u l=0.13u ng=4
XR0p s0p b0n gnd rppd w=0.5u l=40u
XR0n s0n b0n gnd rppd w=0.5u l=40u

XMi1p b1n b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMi1n b1n b1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XC1p tankp s1p cap_cmim w=4.12u l=4.12u m=2       ; units of b1..b3 trimmed 4-7% in area: measured weights were 2.08, 4.25, 8.59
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

* ---- varactor: three slices a side of sg13_hv_nmos (rfmode=1), gate AC-coupled to the tank and
* biased at a staggered tap, source/drain at vctrl, bulk gnd. Vgs = tap - vctrl, so raising
* vctrl empties each slice's channel in turn: the three C-V steps (each ~0.3 V wide, centred near
* Vgs = 0.75 V) sit at vctrl ~ 0.25, 0.60, 0.95 V and add to a flat slope over 0.30-0.90 V.
XMv1p vctrl gv1p vctrl gnd sg13_hv_nmos w=17u l=0.45u ng=8 rfmode=1
XMv1n vctrl gv1n vctrl gnd sg13_hv_nmos w=17u l=0.45u ng=8 rfmode=1
XMv2p vctrl gv2p vctrl gnd sg13_hv_nmos w=17u l=0.45u ng=8 rfmode=1
XMv2n vctrl gv2n vctrl gnd sg13_hv_nmos w=17u l=0.45u ng=8 rfmode=1
XMv3p vctrl gv3p vctrl gnd sg13_hv_nmos w=17u l=0.45u ng=8 rfmode=1
XMv3n vctrl gv3n vctrl gnd sg13_hv_nmos w=17u l=0.45u ng=8 rfmode=1
XCv1p tankp gv1p cap_cmim w=12u l=12u                         ; 0.22 pF, ~4x the slice's ~47 fF (w=17u: Kvco 269 -> ~230 MHz/V at 8 GHz)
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
* tap ladder from vcc, 50 uA: vt3 ~ 1.72, vt2 ~ 1.34, vt1 ~ 0.98 V at vcc = 2.5 V (0.36-0.38 V apart,
* a little wider than one slice's C-V step, so the three steps join without a bulge)
Xrl4 vcc vt3 gnd rppd w=1u l=61u                              ; 15.6 kohm
Xrl3 vt3 vt2 gnd rppd w=1u l=29.5u                            ; 7.6 kohm
Xrl2 vt2 vt1 gnd rppd w=1u l=28u                              ; 7.2 kohm
Xrl1 vt1 vl_sw gnd rppd w=1u l=75u                            ; 19.6 kohm
XMl_sw vl_sw en gnd gnd sg13_hv_nmos w=4u l=0.45u             ; off in standby
Xcvt1 vt1 gnd cap_cmim w=10u l=10u
Xcvt2 vt2 gnd cap_cmim w=10u l=10u
Xcvt3 vt3 gnd cap_cmim w=10u l=10u

* ---- fixed tank capacitance: sets the band centre with the 0.7 nH coil (differential, so it counts twice) ----
XCfix tankp tankn cap_cmim w=15.7u l=15.7u                    ; 0.37 pF differential = 0.74 pF a side; 15.3u left 0.5% to band_low at ff, -40 C

* ---- estimated wire loads (block not drawn) ----
Cw_tankp tankp gnd 40f   ; estimated wire load, 200 um at 2 fF/10 um
Cw_tankn tankn gnd 40f   ; estimated wire load, 200 um at 2 fF/10 um
Cw_bp bp gnd 6f          ; estimated wire load, 30 um at 2 fF/10 um
Cw_bn bn gnd 6f          ; estimated wire load, 30 um at 2 fF/10 um
Cw_outp outp gnd 20f     ; estimated wire load, 100 um at 2 fF/10 um
Cw_outn outn gnd 20f     ; estimated wire load, 100 um at 2 fF/10 um
Cw_ec ec gnd 6f          ; estimated wire load, 30 um at 2 fF/10 um
.ends vco
