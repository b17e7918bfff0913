.subckt outbuf_sw vcc gnd a b c vbn vbo params: m=1

* LOGIC AT VCC LEVEL
XMc  z   c   gnd gnd sg13_hv_nmos w=1u l=0.45u          ; vbo = vbn while a and b are high and c is low (1.2 V CMOS): div3 off in /2 mode
XMzu z   gnd vcc vcc sg13_hv_pmos w=0.3u l=8u           ; weak and long: about 3 uA while c is high
XMa  x   a   m1  gnd sg13_hv_nmos w=2u l=0.45u
XMb  m1  b   m2  gnd sg13_hv_nmos w=2u l=0.45u
XMz  m2  z   gnd gnd sg13_hv_nmos w=2u l=0.45u
XMpu x   gnd vcc vcc sg13_hv_pmos w=0.3u l=8u           ; about 3 uA while the switch is on
XMip y   x   vcc vcc sg13_hv_pmos w=2u l=0.45u
XMin y   x   gnd gnd sg13_hv_nmos w=1u l=0.45u

* PASS GATE AND PULL-DOWN
XMpn vbn y   vbo gnd sg13_hv_nmos w=20u l=0.45u ng=4 m={m}  ; m=1 for four units' base current, under 1 mV
XMpp vbo x   vbn vcc sg13_hv_pmos w=10u l=0.45u ng=2 m={m}
XMpd vbo x   gnd gnd sg13_hv_nmos w=2u l=0.45u          ; an unselected tail's base sits at gnd
XCb  vbo gnd cap_cmim w=8u l=8u                          ; keeps the pair's common-mode kick off the tail's base
.ends outbuf_sw