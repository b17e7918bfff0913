.subckt fbdiv vcc vdd gnd inp inn rst en fbgate vbn_cml vbn_div d2p d2n fb fbh fbq
* CML HALVERS
* Every stage holds outp high in reset. The crossed links (xd3 to xd4, xd4 to xc) start the
* count 12 input cycles on, so fb's first edge comes 20 input cycles after the release plus the
* chain's own latency, about one reference period at tt (doc/wake.md).
xd1 vcc gnd inp inn rb d2p d2n vbn_cml cml_div2 k=1 lef=0.5    ; 8 GHz in: unit followers (next stage and outbuf)
* Stages 2-4 take slices of the bias cell's eighth-unit replica on vbn_div (tail nt slices, loads
* w=nt um at the replica's 18 um), so every stage swings the unit's 300 mV a side.
xd2 vcc gnd d2p d2n rb q2p q2n vbn_div cml_div2 nt=4 lt=6 wl=4 ll=18 lef=4   ; 4 GHz in: half a unit; followers about 85 uA (tt)
xd3 vcc gnd q2p q2n rb q3p q3n vbn_div cml_div2 nt=2 lt=6 wl=2 ll=18 lef=6   ; 2 GHz in: a quarter; followers one slice (64 uA)
xd4 vcc gnd q3n q3p rb q4p q4n vbn_div cml_div2 nt=1 lt=6 wl=1 ll=18 lef=6   ; 1 GHz in, 500 MHz out: an eighth; crossed

* RESET LEVEL SHIFT
xrs vcc gnd rst rb vbn_cml cml_rst stages=6                     ; four stages and two more for the route's 24 fF: rb falls within 18 ps of a stage's own shift
Cw_rb rb gnd 24f ; estimated wire load, 120 um at 2 fF/10 um (along the four stages)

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
xt2 vdd gnd fbg rst fbh tspc_div2q                              ; fbh: fb/2
xt3 vdd gnd fbh rst fbq tspc_div2q                              ; fbq: fb/4
.ends fbtail

* rb for the xqr bases of cml_div2 stages: about 0.85 vcc while rst is high, 0 V otherwise and in
* standby. Each device has the size of one stage's own shift, repeated stages times.
.subckt cml_rst vcc gnd rst rb vbn_cml params: stages=1
XMrs a rst xs gnd sg13_hv_nmos w=8u l=0.45u m={stages}      ; hv (a swings to vcc); wide for rst at 1.14 V, 125 C
XMsb xs vbn_cml gnd gnd sg13_lv_nmos w=2u l=0.13u m={stages} ; off in standby (vbn_cml = 0), whatever rst is
XRa vcc a gnd rppd w=0.5u l=48u m={stages}                  ; about 25 kohm a stage: 0.1 mA only while rst is high
XMop o a vcc vcc sg13_hv_pmos w=4u l=0.4u m={stages}         ; wide: o within 0.1 V of vcc
XMon o a gnd gnd sg13_hv_nmos w=1u l=0.45u m={stages}
XR1 o rb gnd rppd w=0.5u l=14u m={stages}                   ; rb at 0.85 vcc: under mn (xqr never saturates)
XR2 rb gnd gnd rppd w=0.5u l=80u m={stages}                 ; and over the highest clock level by 0.35 V
.ends cml_rst
