.subckt cml_div2 vcc gnd inp inn rb outp outn vbn_cml params: k=1 lef=0.5 nt=1 lt=0.5 wl=1 ll=2
* MASTER LATCH
XRLmp vcc mp gnd rppd w={wl*1u} l={ll*1u} m={k} ; unit load: 300 mV at the unit tail current
XRLmn vcc mn gnd rppd w={wl*1u} l={ll*1u} m={k} ; unit load
XQdm1 mn sn edm gnd npn13G2 Nx={k}            ; track pair: mp follows sn (inverted feedback)
XQdm2 mp sp edm gnd npn13G2 Nx={k}            ; track pair
XQhm1 mn mp ehm gnd npn13G2 Nx={k}            ; hold pair, cross-coupled
XQhm2 mp mn ehm gnd npn13G2 Nx={k}            ; hold pair
XQcm1 edm inn tm gnd npn13G2 Nx={k}           ; clock pair: master tracks while inn is high
XQcm2 ehm inp tm gnd npn13G2 Nx={k}           ; clock pair: master holds while inp is high
XQtm tm vbn_cml etm gnd npn13G2 Nx={k*nt}      ; unit tail (k units), or nt slices of the bias cell's scaled replica
XREtm etm gnd gnd rppd w=1u l={lt*1u} m={k*nt} ; one emitter resistor a slice
XQr mn rb tm gnd npn13G2 Nx={k}                ; reset: rb over both clock levels steers the whole tail to mn
XQrd mp gnd gnd gnd npn13G2 Nx={k}            ; dummy: xqr's collector capacitance on mp
* SLAVE LATCH
XRLsp vcc sp gnd rppd w={wl*1u} l={ll*1u} m={k} ; unit load
XRLsn vcc sn gnd rppd w={wl*1u} l={ll*1u} m={k} ; unit load
XQds1 sn mp eds gnd npn13G2 Nx={k}            ; track pair: sp follows mp
XQds2 sp mn eds gnd npn13G2 Nx={k}            ; track pair
XQhs1 sn sp ehs gnd npn13G2 Nx={k}            ; hold pair
XQhs2 sp sn ehs gnd npn13G2 Nx={k}            ; hold pair
XQcs1 eds inp ts gnd npn13G2 Nx={k}           ; clock pair: slave tracks while inp is high
XQcs2 ehs inn ts gnd npn13G2 Nx={k}           ; clock pair
XQts ts vbn_cml ets gnd npn13G2 Nx={k*nt}      ; as XQtm
XREts ets gnd gnd rppd w=1u l={lt*1u} m={k*nt}
XQrs sn rb ts gnd npn13G2 Nx={k}               ; reset: holds sp high whatever the clock, so a stage clocked low in reset still starts known
XQrsd sp gnd gnd gnd npn13G2 Nx={k}            ; dummy: xqrs's collector capacitance on sp
* OUTPUT FOLLOWERS
XQfp vcc sp outp gnd npn13G2 Nx=1              ; follower for outp (drives the next stage's clock pair)
XQfn vcc sn outn gnd npn13G2 Nx=1              ; follower for outn
XQtfp outp vbn_cml efp gnd npn13G2 Nx=1        ; follower tail, base at vbn_cml (off in standby)
XREfp efp gnd gnd rppd w=1u l={lef*1u}         ; lef 0.5 is one unit; longer is a fraction of one
XQtfn outn vbn_cml efn gnd npn13G2 Nx=1        ; follower tail
XREfn efn gnd gnd rppd w=1u l={lef*1u}         ; follower tail resistor
* ESTIMATED WIRE LOADS
Cw_mp mp gnd 3f     ; estimated wire load, 15 um at 2 fF/10 um
Cw_mn mn gnd 3f     ; estimated wire load, 15 um at 2 fF/10 um
Cw_sp sp gnd 3f     ; estimated wire load, 15 um at 2 fF/10 um
Cw_sn sn gnd 3f     ; estimated wire load, 15 um at 2 fF/10 um
Cw_outp outp gnd 4f ; estimated wire load, 20 um at 2 fF/10 um (route to the next stage adds its own)
Cw_outn outn gnd 4f ; estimated wire load, 20 um at 2 fF/10 um
.ends cml_div2
