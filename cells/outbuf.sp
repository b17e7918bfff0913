.subckt outbuf vcc gnd i2p i2n i3p i3n i6p i6n sel2 sel3 sel6 en outp outn vbn_cml

* TAIL SWITCHES
Xsw2 vcc gnd en sel2 vbn_cml vb2 outbuf_sel
Xsw3 vcc gnd en sel3 vbn_cml vb3 outbuf_sel
Xsw6 vcc gnd en sel6 vbn_cml vb6 outbuf_sel
Xswd vcc gnd en en   vbn_cml vbd outbuf_sel

* SELECT
XRsp vcc sp gnd rppd w=1u l=2u                ; unit load: 300 mV a side drives the driver fully
XRsn vcc sn gnd rppd w=1u l=2u
* An off pair still feeds its inputs to the loads, through Cbc and the emitter current that
* recharges its floating tail node. Each running path therefore has a twin pair, its tail always
* off and its collectors crossed, which feeds the same charge into the other load.
XQ2p sn i2p t2 gnd npn13G2 Nx=1               ; one unit on the unit load: a full 300 mV a side
XQ2n sp i2n t2 gnd npn13G2 Nx=1
XQ2t t2 vb2 e2 gnd npn13G2 Nx=1
XR2e e2 gnd gnd rppd w=1u l=0.5u
XQ2pd sp i2p t2d gnd npn13G2 Nx=1             ; twin of XQ2p, collector crossed
XQ2nd sn i2n t2d gnd npn13G2 Nx=1
XQ2dt t2d gnd e2d gnd npn13G2 Nx=1            ; off tail: the twin's emitter node matches t2
XR2de e2d gnd gnd rppd w=1u l=0.5u
XQ3p sn i3p t3 gnd npn13G2 Nx=1
XQ3n sp i3n t3 gnd npn13G2 Nx=1
XQ3t t3 vb3 e3 gnd npn13G2 Nx=1
XR3e e3 gnd gnd rppd w=1u l=0.5u
XQ3pd sp i3p t3d gnd npn13G2 Nx=1             ; /3 runs unselected in /6 mode
XQ3nd sn i3n t3d gnd npn13G2 Nx=1
XQ3dt t3d gnd e3d gnd npn13G2 Nx=1
XR3de e3d gnd gnd rppd w=1u l=0.5u
XQ6p sn i6p t6 gnd npn13G2 Nx=1               ; no twin: cml_div2 #5 is off unless /6 is selected
XQ6n sp i6n t6 gnd npn13G2 Nx=1
XQ6t t6 vb6 e6 gnd npn13G2 Nx=1
XR6e e6 gnd gnd rppd w=1u l=0.5u

* DRIVER
XQdp outn sp td gnd npn13G2 Nx=2              ; bases straight on the select loads
XQdn outp sn td gnd npn13G2 Nx=2
XQdt td vbd ed gnd npn13G2 Nx=2               ; two units, 1.0 mA
XRde ed gnd gnd rppd w=1u l=0.5u m=2
XRdp vcc outp gnd rppd w=1u l=2u m=2          ; 292 ohm: 50 ps with the pin, 0.84 of the swing at 4.08 GHz
XRdn vcc outn gnd rppd w=1u l=2u m=2

* WIRE LOADS
Cw_sp   sp   gnd 8f  ; estimated wire load, 40 um at 2 fF/10 um (five pairs' collectors to driver)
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

* Tail-base switch, outbuf_sw without its inhibit c, for the four selects above and cml_div2 #5
* in top/fumarole.sp: vbo is vbn while a and b are high (CMOS 1.2 V), else gnd. Only hv devices
* see vcc.
.subckt outbuf_sel vcc gnd a b vbn vbo

* LOGIC AT VCC LEVEL
XMa  x   a   m1  gnd sg13_hv_nmos w=2u l=0.45u
XMb  m1  b   gnd gnd sg13_hv_nmos w=2u l=0.45u
XMpu x   gnd vcc vcc sg13_hv_pmos w=0.3u l=8u           ; about 3 uA while the switch is on
XMip y   x   vcc vcc sg13_hv_pmos w=2u l=0.45u
XMin y   x   gnd gnd sg13_hv_nmos w=1u l=0.45u

* PASS GATE AND PULL-DOWN
XMpn vbn y   vbo gnd sg13_hv_nmos w=20u l=0.45u ng=4    ; four units' base current, under 1 mV
XMpp vbo x   vbn vcc sg13_hv_pmos w=10u l=0.45u ng=2
XMpd vbo x   gnd gnd sg13_hv_nmos w=2u l=0.45u          ; an unselected tail's base sits at gnd
XCb  vbo gnd cap_cmim w=8u l=8u                          ; keeps the pair's common-mode kick off the tail's base
.ends outbuf_sel
