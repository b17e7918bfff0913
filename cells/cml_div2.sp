* cml_div2: master-slave HBT CML divide-by-2 (npn13G2), fumarole-clock.
* Ports in the order of the architecture's leaf-block table.
*   inp/inn  clock in at emitter-follower (EF) level: common mode about vcc-1.0 V, 300 to 800 mVppd
*   outp/outn  divided output through emitter followers at the same EF level (stages chain directly)
*   rst      CMOS (0 / 1.2 V), active high: forces outp high, outn low (see below)
*   vbn_cml  tail base voltage from the bias cell (about 0.94 V at tt; 0 V turns every current off)
* Parameters:
*   k    latch tail in CML units (doc/interfaces.md): tail npn Nx=k, emitter rppd m=k, loads m=k
*   lef  emitter-resistor length of each output-follower tail in um: 0.5 is one unit (0.51 mA);
*        longer is a fraction of a unit (2.0: about 0.18 mA at tt, for the later, slower stages)
*
* Topology: each latch = clock pair (inp/inn) stacked under a track pair and a hold pair.
* The master tracks while inn is high and follows the slave inverted (mp <- sn); the slave tracks
* while inp is high (sp <- mp). The latch pairs take their bases straight from collectors (no
* follower in the loop), so the clock pair's collectors sit one Vbe below vcc and the clock may sit
* at EF level without saturating the clock pair.
*
* Reset: npn xqr (collector mn, base rst), an rppd and an lv nmos (gate vbn_cml) under it. With
* rst high it sinks about two tails (0.86 to 1.35 mA over corners) from mn, so mp is high in both
* clock phases. The resistor bounds it (a bare nmos gave 1.9-2.8 mA and deep saturation; the
* operating point failed at tt); with 0.7 mA (rppd l=1u) the operating point failed at ss
* (doc/notes/fbdiv-reset-convergence.md). With the stage's
* own clock frozen at outp-high of the stage before, the slave here is transparent (inp high), so
* outp follows mp: every stage of a chain sits at outp high during reset and the next stage's slave
* is transparent in turn. The nmos's gate at vbn_cml means no current in standby (vbn_cml = 0 V)
* whatever rst is, and no lv device sees more than about 1 V. Release: the master takes the
* slave's inverted state at the first master-track phase (inn high) after rst falls.
.subckt cml_div2 vcc gnd inp inn rst outp outn vbn_cml params: k=1 lef=0.5
* ---- master latch ----
XRLmp vcc mp gnd rppd w=1u l=2u m={k}          ; unit load: 300 mV at the unit tail current
XRLmn vcc mn gnd rppd w=1u l=2u m={k}          ; unit load
XQdm1 mn sn edm gnd npn13G2 Nx={k}            ; track pair: mp follows sn (inverted feedback)
XQdm2 mp sp edm gnd npn13G2 Nx={k}            ; track pair
XQhm1 mn mp ehm gnd npn13G2 Nx={k}            ; hold pair, cross-coupled
XQhm2 mp mn ehm gnd npn13G2 Nx={k}            ; hold pair
XQcm1 edm inn tm gnd npn13G2 Nx={k}           ; clock pair: master tracks while inn is high
XQcm2 ehm inp tm gnd npn13G2 Nx={k}           ; clock pair: master holds while inp is high
XQtm tm vbn_cml etm gnd npn13G2 Nx={k}         ; unit tail (k units)
XREtm etm gnd gnd rppd w=1u l=0.5u m={k}       ; unit tail emitter resistor
* reset branch on mn and its capacitive twin on mp (same collector load on both sides)
XRrb rst rb gnd rppd w=0.5u l=0.5u             ; about 0.5 kohm base resistor: bounds xqr's base current
XQr mn rb xq gnd npn13G2 Nx={k}                ; rst high: sinks the reset current from mn
XRr xq xr gnd rppd w=1u l=0.5u m={k}          ; sets it: (rst - Vbe)/R: 0.86 ss, 1.11 tt, 1.35 mA ff per k
XMr xr vbn_cml gnd gnd sg13_lv_nmos w={12u*k} l=0.13u ng=4  ; switch: 0 when vbn_cml = 0 (standby)
XQrd mp gnd gnd gnd npn13G2 Nx={k}            ; dummy: matches xqr's collector capacitance on mp
* ---- slave latch ----
XRLsp vcc sp gnd rppd w=1u l=2u m={k}          ; unit load
XRLsn vcc sn gnd rppd w=1u l=2u m={k}          ; unit load
XQds1 sn mp eds gnd npn13G2 Nx={k}            ; track pair: sp follows mp
XQds2 sp mn eds gnd npn13G2 Nx={k}            ; track pair
XQhs1 sn sp ehs gnd npn13G2 Nx={k}            ; hold pair
XQhs2 sp sn ehs gnd npn13G2 Nx={k}            ; hold pair
XQcs1 eds inp ts gnd npn13G2 Nx={k}           ; clock pair: slave tracks while inp is high
XQcs2 ehs inn ts gnd npn13G2 Nx={k}           ; clock pair
XQts ts vbn_cml ets gnd npn13G2 Nx={k}         ; unit tail (k units)
XREts ets gnd gnd rppd w=1u l=0.5u m={k}       ; unit tail emitter resistor
* ---- output emitter followers (EF level: vcc - 150 mV - Vbe) ----
XQfp vcc sp outp gnd npn13G2 Nx=1              ; follower for outp (drives the next stage's clock pair)
XQfn vcc sn outn gnd npn13G2 Nx=1              ; follower for outn
XQtfp outp vbn_cml efp gnd npn13G2 Nx=1        ; follower tail, base at vbn_cml (off in standby)
XREfp efp gnd gnd rppd w=1u l={lef*1u}         ; 0.5 um: one unit (0.51 mA); longer: less
XQtfn outn vbn_cml efn gnd npn13G2 Nx=1        ; follower tail
XREfn efn gnd gnd rppd w=1u l={lef*1u}         ; follower tail resistor
* ---- estimated wire loads (not drawn yet) ----
Cw_mp mp gnd 3f     ; estimated wire load, 15 um at 2 fF/10 um
Cw_mn mn gnd 3f     ; estimated wire load, 15 um at 2 fF/10 um
Cw_sp sp gnd 3f     ; estimated wire load, 15 um at 2 fF/10 um
Cw_sn sn gnd 3f     ; estimated wire load, 15 um at 2 fF/10 um
Cw_outp outp gnd 4f ; estimated wire load, 20 um at 2 fF/10 um (route to the next stage adds its own)
Cw_outn outn gnd 4f ; estimated wire load, 20 um at 2 fF/10 um
.ends cml_div2
