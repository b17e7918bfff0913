* outbuf: CML 3:1 output select and driver into the ADC (fumarole-clock)
*
* Ports: vcc gnd i2p i2n i3p i3n i6p i6n sel2 sel3 sel6 en outp outn vbn_cml
*   i2*, i3*, i6*   CML inputs at the emitter-follower level (/2, /3, /6 paths)
*   sel2 sel3 sel6  CMOS 1.2 V, one hot: the selected input pair gets its tail
*   en              CMOS 1.2 V, active high; low turns every tail off
*   outp/outn       to the ADC, 150 fF per side; collector level (common mode about vcc - 0.15 V)
*   vbn_cml         tail base voltage of the CML unit (doc/interfaces.md)
*
* Select stage: three unit pairs (npn13G2 Nx=1, 0.51 mA) with their collectors on one pair of unit
* loads (300 mV per side); each pair has its own unit tail whose base is switched to vbn_cml only
* when en and its select are high, so the unselected pairs carry no current.
* Driver: a stage of 3 units (tail Nx=3, 1.53 mA; loads rppd w=1u l=2u m=3, 195 Ohm): 300 mV per
* side, 600 mVppd differential, with an RC of about 195 Ohm x 170 fF = 33 ps into the ADC's
* 150 fF, which keeps 0.95 of the swing at 4.08 GHz (tanh(T/4RC)).
* Current: 4 units in use (one select pair + driver): 1.98 mA at tt, 1.80 ss, 2.18 ff (hand bench).
* Hand bench, ideal 600 mVppd sines at vcc - 1.0 V on all three inputs, 150 fF per side, ideal
* vbn_cml: swing 538 / 571 / 582 mVppd (/2 4.08, /3 2.72, /6 1.36 GHz) at tt, 514 / 560 / 577 at
* ss, 553 / 578 / 584 at ff. Unselected inputs leak through at -40 to -55 dBc
* (doc/notes/outbuf-feedthrough.md). With en low: 0.05 nA at tt, 1.9 nA at ss (125 C).

.subckt outbuf vcc gnd i2p i2n i3p i3n i6p i6n sel2 sel3 sel6 en outp outn vbn_cml

* ---- tail-base switches (vcc-domain level shift, see outbuf_sw) ----
Xsw2 vcc gnd en sel2 vbn_cml vb2 outbuf_sw
Xsw3 vcc gnd en sel3 vbn_cml vb3 outbuf_sw
Xsw6 vcc gnd en sel6 vbn_cml vb6 outbuf_sw
Xswd vcc gnd en en   vbn_cml vbd outbuf_sw

* ---- 3:1 select stage ----
XRsp vcc sp gnd rppd w=1u l=2u
XRsn vcc sn gnd rppd w=1u l=2u
* /2 path
XQ2p sn i2p t2 gnd npn13G2 Nx=1
XQ2n sp i2n t2 gnd npn13G2 Nx=1
XQ2t t2 vb2 e2 gnd npn13G2 Nx=1
XR2e e2 gnd gnd rppd w=1u l=0.5u
* /3 path
XQ3p sn i3p t3 gnd npn13G2 Nx=1
XQ3n sp i3n t3 gnd npn13G2 Nx=1
XQ3t t3 vb3 e3 gnd npn13G2 Nx=1
XR3e e3 gnd gnd rppd w=1u l=0.5u
* /6 path
XQ6p sn i6p t6 gnd npn13G2 Nx=1
XQ6n sp i6n t6 gnd npn13G2 Nx=1
XQ6t t6 vb6 e6 gnd npn13G2 Nx=1
XR6e e6 gnd gnd rppd w=1u l=0.5u

* ---- driver: 3 units, bases straight on the select loads (collector level) ----
XQdp outn sp td gnd npn13G2 Nx=3
XQdn outp sn td gnd npn13G2 Nx=3
XQdt td vbd ed gnd npn13G2 Nx=3
XRde ed gnd gnd rppd w=1u l=0.5u m=3
XRdp vcc outp gnd rppd w=1u l=2u m=3
XRdn vcc outn gnd rppd w=1u l=2u m=3

* ---- estimated wire loads (cell not drawn yet) ----
Cw_sp   sp   gnd 8f  ; estimated wire load, 40 um at 2 fF/10 um (three pairs' collectors to driver)
Cw_sn   sn   gnd 8f  ; estimated wire load, 40 um at 2 fF/10 um
Cw_outp outp gnd 10f ; estimated wire load, 50 um at 2 fF/10 um (to the block's edge)
Cw_outn outn gnd 10f ; estimated wire load, 50 um at 2 fF/10 um
Cw_i2p  i2p  gnd 4f  ; estimated wire load, 20 um at 2 fF/10 um
Cw_i2n  i2n  gnd 4f  ; estimated wire load, 20 um at 2 fF/10 um
Cw_i3p  i3p  gnd 4f  ; estimated wire load, 20 um at 2 fF/10 um
Cw_i3n  i3n  gnd 4f  ; estimated wire load, 20 um at 2 fF/10 um
Cw_i6p  i6p  gnd 4f  ; estimated wire load, 20 um at 2 fF/10 um
Cw_i6n  i6n  gnd 4f  ; estimated wire load, 20 um at 2 fF/10 um

.ends outbuf

* Tail-base switch: vbo = vbn when a and b (CMOS 1.2 V) are both high, else gnd.
* The 1.2 V inputs are shifted to the vcc domain with hv devices only (no lv gate sees vcc).
.subckt outbuf_sw vcc gnd a b vbn vbo
* x = NAND(a, b) at vcc level: two hv nmos in series against a weak long hv pmos (about 3 uA).
XMa  x   a   m   gnd sg13_hv_nmos w=2u l=0.45u
XMb  m   b   gnd gnd sg13_hv_nmos w=2u l=0.45u
XMpu x   gnd vcc vcc sg13_hv_pmos w=0.3u l=8u
* y = not x (hv inverter)
XMip y   x   vcc vcc sg13_hv_pmos w=2u l=0.45u
XMin y   x   gnd gnd sg13_hv_nmos w=1u l=0.45u
* pass gate vbn -> vbo: base current of up to 3 units (about 8 uA); its drop stays well under 1 mV
XMpn vbn y   vbo gnd sg13_hv_nmos w=20u l=0.45u ng=4
XMpp vbo x   vbn vcc sg13_hv_pmos w=10u l=0.45u ng=2
* pull-down: the tail is off when not selected
XMpd vbo x   gnd gnd sg13_hv_nmos w=2u l=0.45u
* base decoupling: keeps the pair's common-mode kick off the tail's base
XCb  vbo gnd cap_cmim w=8u l=8u
.ends outbuf_sw
