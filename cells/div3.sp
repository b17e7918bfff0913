.subckt div3 vcc gnd inp inn en outp outn vbn_cml

* ENABLE AND TAIL BASE
XMen   enb_h en   gnd gnd sg13_hv_nmos w=2u l=0.45u        ; enb_h = not en at vcc level
XMpu   enb_h gnd  vcc vcc sg13_hv_pmos w=0.3u l=8u         ; weak and long: a few uA, only while en is high
XMinp  en_h enb_h vcc vcc sg13_hv_pmos w=2u l=0.45u        ; en_h = en at vcc level
XMinn  en_h enb_h gnd gnd sg13_hv_nmos w=1u l=0.45u
XMpass vbn_cml en_h vbl gnd sg13_hv_nmos w=80u l=0.45u ng=16   ; wide: the tails' 25 uA of base current drops under 1 mV
XMpasp vbl enb_h vbn_cml vcc sg13_hv_pmos w=20u l=0.45u ng=4
XMpd   vbl enb_h gnd gnd sg13_hv_nmos w=2u l=0.45u         ; en low: every tail base at gnd
XCvb   vbl gnd cap_cmim w=10u l=10u                        ; keeps the clock's common-mode kick off the tails

* COUNTER
XmA vcc gnd inn inp nor_p nor_n ma_p ma_n vbl div3_latch   ; masters track while the clock is low (ckp = inn)
XsA vcc gnd inp inn ma_p ma_n qa_p qa_n vbl div3_edge_latch  ; slaves track while it is high; sets the rising edge
XmB vcc gnd inn inp qa_p qa_n mb_p mb_n vbl div3_edge_latch  ; mb is QA half an input period late; sets the falling edge
XsB vcc gnd inp inn mb_p mb_n qb_p qb_n vbl div3_latch
Xnor vcc gnd qa_p qb_p vref nor_n nor_p vbl div3_gate      ; D_A = NOR(QA, QB)

* 50% OR
Xor vcc gnd qa_p qa_n mb_p mb_n or_p or_n vbl div3_or      ; OR(QA, mb): high for 1.5 input periods of 3
XCtp mb_p gnd cap_cmim w=1.16u l=1.16u                      ; near the least MIM area (1.3 um2): delays mb by the 1 ps that the NOR adds to QA
XCtn mb_n gnd cap_cmim w=1.16u l=1.16u

* MID-SWING REFERENCE
XR1 qa_p vref gnd rppd w=0.5u l=38u                         ; 20 kOhm: 1.5% of a side's current
XR2 qa_n vref gnd rppd w=0.5u l=38u
XR3 mb_p vref gnd rppd w=0.5u l=38u
XR4 mb_n vref gnd rppd w=0.5u l=38u
XCref vcc vref cap_cmim w=14u l=14u                         ; 0.3 pF to vcc: 1.5 ns, far below the 2.6 GHz ripple

* OUTPUT FOLLOWERS
XQfp1 vcc or_p outp gnd npn13G2 Nx=1                        ; two instances a side: the offset after the OR counts twice
XQfp2 vcc or_p outp gnd npn13G2 Nx=1
XQfn1 vcc or_n outn gnd npn13G2 Nx=1
XQfn2 vcc or_n outn gnd npn13G2 Nx=1
XQtp outp vbl etp gnd npn13G2 Nx=1
XRtp etp gnd gnd rppd w=1u l=0.5u
XQtn outn vbl etn gnd npn13G2 Nx=1
XRtn etn gnd gnd rppd w=1u l=0.5u

.ends div3

* One CML unit, transparent while ckp is high. The clock pair takes emitter-follower levels and
* the data and hold pairs take collector levels.
.subckt div3_latch vcc gnd ckp ckn dp dn qp qn vbl
* TAIL AND CLOCK PAIR
XQt  tl  vbl te  gnd npn13G2 Nx=1
XRe  te  gnd gnd rppd w=1u l=0.5u
XQc1 trk ckp tl  gnd npn13G2 Nx=1
XQc2 hld ckn tl  gnd npn13G2 Nx=1
* TRACK PAIR
XQd1 qn dp trk gnd npn13G2 Nx=1
XQd2 qp dn trk gnd npn13G2 Nx=1
* HOLD PAIR
XQh1 qn qp hld gnd npn13G2 Nx=1
XQh2 qp qn hld gnd npn13G2 Nx=1
* UNIT LOADS
XRp vcc qp gnd rppd w=1u l=2u
XRn vcc qn gnd rppd w=1u l=2u
.ends div3_latch

* The latch of slave A and master B, whose clock pairs set the output's edges. Each clock device
* is two separate instances, because the kit draws HBT mismatch once per instance whatever Nx.
.subckt div3_edge_latch vcc gnd ckp ckn dp dn qp qn vbl
* TAIL AND CLOCK PAIR
XQt   tl  vbl te  gnd npn13G2 Nx=1
XRe   te  gnd gnd rppd w=1u l=0.5u
XQc1a trk ckp tl  gnd npn13G2 Nx=1
XQc1b trk ckp tl  gnd npn13G2 Nx=1
XQc2a hld ckn tl  gnd npn13G2 Nx=1
XQc2b hld ckn tl  gnd npn13G2 Nx=1
* TRACK PAIR
XQd1 qn dp trk gnd npn13G2 Nx=1
XQd2 qp dn trk gnd npn13G2 Nx=1
* HOLD PAIR
XQh1 qn qp hld gnd npn13G2 Nx=1
XQh2 qp qn hld gnd npn13G2 Nx=1
* UNIT LOADS
XRp vcc qp gnd rppd w=1u l=2u
XRn vcc qn gnd rppd w=1u l=2u
.ends div3_edge_latch

* Emitter-coupled gate of one unit against the mid-swing reference vref.
.subckt div3_gate vcc gnd a b vref yp yn vbl
XQt  tl  vbl te  gnd npn13G2 Nx=1
XRe  te  gnd gnd rppd w=1u l=0.5u
XQa  yn  a   tl  gnd npn13G2 Nx=1                  ; yn = NOR(a, b)
XQb  yn  b   tl  gnd npn13G2 Nx=1
XQr  yp  vref tl gnd npn13G2 Nx=1                  ; yp = OR(a, b)
XRp vcc yp gnd rppd w=1u l=2u
XRn vcc yn gnd rppd w=1u l=2u
.ends div3_gate

* Differential OR of three units. Its output has three levels (-150, +150 and +450 mV) and
* crosses zero exactly where one of its input pairs does, so the duty needs no single-ended threshold.
.subckt div3_or vcc gnd ap an dp dn yp yn vbl
* INPUT PAIRS
XQta1 ta  vbl tea1 gnd npn13G2 Nx=1                ; split tails: half a unit each
XRta1 tea1 gnd gnd rppd w=1u l=1.66u               ; own emitter resistor, so the pair still carries one unit
XQta2 ta  vbl tea2 gnd npn13G2 Nx=1
XRta2 tea2 gnd gnd rppd w=1u l=1.66u
XQa1a yn  ap  ta  gnd npn13G2 Nx=1                 ; every pair device two instances
XQa1b yn  ap  ta  gnd npn13G2 Nx=1
XQa2a yp  an  ta  gnd npn13G2 Nx=1
XQa2b yp  an  ta  gnd npn13G2 Nx=1
XQtd1 td  vbl ted1 gnd npn13G2 Nx=1
XRtd1 ted1 gnd gnd rppd w=1u l=1.66u
XQtd2 td  vbl ted2 gnd npn13G2 Nx=1
XRtd2 ted2 gnd gnd rppd w=1u l=1.66u
XQd1a yn  dp  td  gnd npn13G2 Nx=1
XQd1b yn  dp  td  gnd npn13G2 Nx=1
XQd2a yp  dn  td  gnd npn13G2 Nx=1
XQd2b yp  dn  td  gnd npn13G2 Nx=1
* OFFSET
XQo1 yn  vbl teo1 gnd npn13G2 Nx=1                 ; one unit always into yn, in two halves
XRto1 teo1 gnd gnd rppd w=1u l=1.66u
XQo2 yn  vbl teo2 gnd npn13G2 Nx=1
XRto2 teo2 gnd gnd rppd w=1u l=1.66u
* HALF-UNIT LOADS
XRp vcc yp gnd rppd w=1u l=2u m=2                  ; 292 Ohm
XRn vcc yn gnd rppd w=1u l=2u m=2
.ends div3_or
