.subckt fbdiv vcc vdd gnd inp inn rst en fbgate vbn_cml d2p d2n fb fbh fbq
* CML HALVERS
* Every stage holds outp high in reset. The crossed links (xd1 to xd2, xd2 to xd3, xd4 to xc)
* start the count 11 input cycles on, so fb's first edge comes 21 input cycles after the release
* plus the chain's own latency, about one reference period at tt (doc/wake.md).
xd1 vcc gnd inp inn rst d2p d2n vbn_cml cml_div2 k=1 lef=0.5   ; 8 GHz in: unit followers (next stage and outbuf)
xd2 vcc gnd d2n d2p rst q2p q2n vbn_cml cml_div2 k=1 lef=2     ; 4 GHz in: followers at about 0.23 mA (tt); crossed
xd3 vcc gnd q2n q2p rst q3p q3n vbn_cml cml_div2 k=1 lef=2     ; 2 GHz in; crossed
xd4 vcc gnd q3p q3n rst q4p q4n vbn_cml cml_div2 k=1 lef=2     ; 1 GHz in, 500 MHz out
* CMOS
xc vcc vdd gnd q4n q4p en c500 cml2cmos                         ; 500 MHz CMOS; crossed
xtail vdd gnd c500 rst fbgate fb fbh fbq fbtail
.ends fbdiv

.subckt fbtail vdd gnd c500 rst fbgate fb fbh fbq
xt1 vdd gnd c500 rst fbn fb tspc_div2 kq=2 kb=4                 ; fb: 250 MHz from the strong qb, a sharp edge into the pfd

* COUNT GATE
* fbg is fb and fbgate. The logic moves fbgate while fb is low, so the fb/4 stages see only whole
* pulses and hold their state while it is low. fb drives one fixed inverter and nothing else of
* the count, so its edge into the pfd depends neither on fbgate nor on the fb/4 stages' state.
XMfip fbb fb vdd vdd sg13_lv_pmos w=2.6u l=0.13u     ; sized so fb's edge stays where the tspc clock it replaces left it (0.1 ps, tt)
XMfin fbb fb gnd gnd sg13_lv_nmos w=1.3u l=0.13u
XMgip fgb fbgate vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; fbgate is static over many fb cycles: minimum
XMgin fgb fbgate gnd gnd sg13_lv_nmos w=0.15u l=0.13u
XMnp1 nser fbb vdd vdd sg13_lv_pmos w=2u l=0.13u     ; nor of fbb and fgb, its series pmos doubled
XMnp2 fbg fgb nser vdd sg13_lv_pmos w=2u l=0.13u
XMnn1 fbg fbb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMnn2 fbg fgb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Cw_fbb fbb gnd 1f ; estimated wire load, 5 um at 2 fF/10 um
Cw_fbg fbg gnd 1f ; estimated wire load, 5 um at 2 fF/10 um

* FB/4
xt2 vdd gnd fbg rst fbh fbhb tspc_div2                          ; fbh: fb/2
xt3 vdd gnd fbh rst fbq fbqb tspc_div2                          ; fbq: fb/4
.ends fbtail
