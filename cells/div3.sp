* div3: 50% duty-cycle divide-by-3 in HBT CML (fumarole-clock)
*
* Ports: vcc gnd inp inn en outp outn vbn_cml
*   inp/inn  clock from the oscillator's emitter-follower buffer (CM about vcc-1.0 V)
*   en       CMOS 1.2 V, active high; low turns every tail off
*   outp/outn output at the emitter-follower level, fin/3, 50% duty; common mode
*            vcc - 1.06 V (tt); three levels (div3_or): -150 mV while low, +150 / +450 mV while high
*   vbn_cml  tail base voltage from the bias cell (CML unit of doc/interfaces.md)
*
* Technique (specification, "The technique"): two master-slave flip-flops A and B with
* D_A = NOR(QA, QB), D_B = QA count 00 -> 10 -> 01 -> 00, so QA is high for one input period in
* three. The state 11 goes to 01 and then 00: the counter has no lock-up state. Master B, a latch
* transparent on the opposite clock phase to A's slave, already delays QA by half an input period,
* so it serves as the delay latch: OR(QA, mb) is high for 1.5 input periods of 3 (50%).
*
* Every tail is one CML unit (npn13G2 Nx=1, rppd w=1u l=0.5u emitter resistor; 0.51 mA, and
* 300 mV across a unit load rppd w=1u l=2u at every corner with the bias cell's vbn_cml).
* Current: 4 latches + NOR (5 units), OR (3 units), 2 output followers = 10 units, 4.9 mA at tt.
*
* The NOR in the counter is a single-level emitter-coupled gate against a reference at mid-swing
* (vcc - 150 mV): the mean of the complementary outputs of slave A and master B (four 20 kOhm
* rppd). In every state one side of each pair is low, so it sits half a swing below vcc whatever
* the swing, and costs no current. Its timing sets no duty cycle.
*
* The OR that sets the duty is differential (div3_or): two unit pairs on QA and mb and one unit of
* offset current summed on half-unit loads, out = sign(a + d + 1) with a, d = +-1. It rises at QA's
* differential zero crossing and falls at mb's, so both edges see the same kind of transition.

.subckt div3 vcc gnd inp inn en outp outn vbn_cml

* ---- enable: en (0/1.2 V) shifted to the vcc domain, tails' base node vbl switched ----
* enb_h = not en at vcc level: hv nmos against a weak long hv pmos pull-up (a few uA, estimated,
* flows only while en is high).
XMen   enb_h en   gnd gnd sg13_hv_nmos w=2u l=0.45u
XMpu   enb_h gnd  vcc vcc sg13_hv_pmos w=0.3u l=8u
* en_h = en at vcc level (hv inverter, gates see at most vcc).
XMinp  en_h enb_h vcc vcc sg13_hv_pmos w=2u l=0.45u
XMinn  en_h enb_h gnd gnd sg13_hv_nmos w=1u l=0.45u
* Pass gate vbn_cml -> vbl: carries the 10 tails' base current (about 25 uA at tt); wide so its drop is
* well under 1 mV (1 mV on the base is 0.7% of the tail current).
XMpass vbn_cml en_h vbl gnd sg13_hv_nmos w=80u l=0.45u ng=16
XMpasp vbl enb_h vbn_cml vcc sg13_hv_pmos w=20u l=0.45u ng=4
* Pull-down: with en low every tail base sits at gnd.
XMpd   vbl enb_h gnd gnd sg13_hv_nmos w=2u l=0.45u
* Decoupling of the tails' base node: keeps the clock's common-mode kick off the tails.
XCvb   vbl gnd cap_cmim w=10u l=10u

* ---- counter: flip-flop A (master mA, slave sA), flip-flop B (master mB, slave sB) ----
* Latch ports: vcc gnd ckp ckn dp dn qp qn vbl; transparent while ckp is high.
* Masters are transparent while the clock is low (ckp = inn), slaves while it is high.
XmA vcc gnd inn inp nor_p nor_n ma_p ma_n vbl div3_latch
XsA vcc gnd inp inn ma_p ma_n qa_p qa_n vbl div3_latch
XmB vcc gnd inn inp qa_p qa_n mb_p mb_n vbl div3_latch
XsB vcc gnd inp inn mb_p mb_n qb_p qb_n vbl div3_latch
* D_A = NOR(QA, QB)
Xnor vcc gnd qa_p qb_p vref nor_n nor_p vbl div3_gate

* ---- 50%: the half-period delay latch and OR ----
* Master B is the CML latch clocked on the opposite input edge to A's slave: its output mb is QA
* delayed by half an input period. OR(QA, mb) is high for 1.5 input periods of 3.
* The two edges that set the duty are QA rising (OR rises) and mb falling (OR falls); slave A and
* master B each drive one latch's data pair, the OR gate's input and two reference resistors; QA
* also drives the NOR (single-ended, on qa_p). Runs at 8 GHz, 300 mVppd (hand bench, doc/notes/
* div3-duty.md): a separate delay latch gave 49.2% at tt; a single-ended OR gate gave 49.4-50.4%
* (51.9% at ss with a dummy gate); this differential OR gives 49.78-49.82% over tt/ss/ff untrimmed.
Xor vcc gnd qa_p qa_n mb_p mb_n or_p or_n vbl div3_or
* Trim: the NOR's input device delays QA by about 1 ps (-0.2% of duty at every corner); the
* smallest MIM capacitor on each side of mb (about 2 fF) delays mb by the same. Hand bench, no
* mismatch, 7.84-8.16 GHz, 300 and 600 mVppd: tt 49.98-50.00%, ss 50.03-50.06%, ff 49.99-50.01%.
* With the kit's mismatch models (8 GHz, 300 mVppd) the spread is 0.27-0.73% rms: see
* doc/notes/div3-mismatch.md (open).
XCtp mb_p gnd cap_cmim w=1.14u l=1.14u
XCtn mb_n gnd cap_cmim w=1.14u l=1.14u

* Mid-swing reference: mean of qa_p, qa_n, mb_p, mb_n (20 kOhm each: 1.5% of a side's current).
XR1 qa_p vref gnd rppd w=0.5u l=38u
XR2 qa_n vref gnd rppd w=0.5u l=38u
XR3 mb_p vref gnd rppd w=0.5u l=38u
XR4 mb_n vref gnd rppd w=0.5u l=38u
* Filter the reference to vcc (5 kOhm x 0.3 pF: 1.5 ns, well below 2.6 GHz ripple).
XCref vcc vref cap_cmim w=14u l=14u

* ---- output emitter followers (one unit each) ----
XQfp vcc or_p outp gnd npn13G2 Nx=1
XQfn vcc or_n outn gnd npn13G2 Nx=1
XQtp outp vbl etp gnd npn13G2 Nx=1
XRtp etp gnd gnd rppd w=1u l=0.5u
XQtn outn vbl etn gnd npn13G2 Nx=1
XRtn etn gnd gnd rppd w=1u l=0.5u

* ---- estimated wire loads (cell not drawn yet) ----
Cw_inp  inp  gnd 12f ; estimated wire load, 60 um at 2 fF/10 um (clock to four latches)
Cw_inn  inn  gnd 12f ; estimated wire load, 60 um at 2 fF/10 um
Cw_qa_p qa_p gnd 8f  ; estimated wire load, 40 um at 2 fF/10 um (to mB, NOR, OR, vref)
Cw_qa_n qa_n gnd 8f  ; estimated wire load, 40 um at 2 fF/10 um
Cw_qb_p qb_p gnd 4f  ; estimated wire load, 20 um at 2 fF/10 um
Cw_qb_n qb_n gnd 4f  ; estimated wire load, 20 um at 2 fF/10 um
Cw_ma_p ma_p gnd 4f  ; estimated wire load, 20 um at 2 fF/10 um
Cw_ma_n ma_n gnd 4f  ; estimated wire load, 20 um at 2 fF/10 um
Cw_mb_p mb_p gnd 8f  ; estimated wire load, 40 um at 2 fF/10 um (to sB, OR, vref)
Cw_mb_n mb_n gnd 8f  ; estimated wire load, 40 um at 2 fF/10 um
Cw_nor_p nor_p gnd 4f ; estimated wire load, 20 um at 2 fF/10 um
Cw_nor_n nor_n gnd 4f ; estimated wire load, 20 um at 2 fF/10 um
Cw_or_p or_p gnd 4f  ; estimated wire load, 20 um at 2 fF/10 um
Cw_or_n or_n gnd 4f  ; estimated wire load, 20 um at 2 fF/10 um
Cw_vref vref gnd 8f  ; estimated wire load, 40 um at 2 fF/10 um
Cw_outp outp gnd 6f  ; estimated wire load, 30 um at 2 fF/10 um (to the block's edge)
Cw_outn outn gnd 6f  ; estimated wire load, 30 um at 2 fF/10 um
Cw_vbl  vbl  gnd 16f ; estimated wire load, 80 um at 2 fF/10 um (tail bases)

.ends div3

* CML latch, one unit: transparent while ckp > ckn (q follows d), holds otherwise.
* Clock pair at the emitter-follower level, data and hold pairs at the collector level.
.subckt div3_latch vcc gnd ckp ckn dp dn qp qn vbl
XQt  tl  vbl te  gnd npn13G2 Nx=1
XRe  te  gnd gnd rppd w=1u l=0.5u
XQc1 trk ckp tl  gnd npn13G2 Nx=1
XQc2 hld ckn tl  gnd npn13G2 Nx=1
* track pair: dp high pulls qn low
XQd1 qn dp trk gnd npn13G2 Nx=1
XQd2 qp dn trk gnd npn13G2 Nx=1
* hold pair, cross-coupled
XQh1 qn qp hld gnd npn13G2 Nx=1
XQh2 qp qn hld gnd npn13G2 Nx=1
* unit loads: 300 mV per side
XRp vcc qp gnd rppd w=1u l=2u
XRn vcc qn gnd rppd w=1u l=2u
.ends div3_latch

* Two-input emitter-coupled gate, one unit, against the mid-swing reference vref (the counter's
* NOR). yn (collectors of the input devices) = NOR(a, b); yp (reference device) = OR(a, b).
.subckt div3_gate vcc gnd a b vref yp yn vbl
XQt  tl  vbl te  gnd npn13G2 Nx=1
XRe  te  gnd gnd rppd w=1u l=0.5u
XQa  yn  a   tl  gnd npn13G2 Nx=1
XQb  yn  b   tl  gnd npn13G2 Nx=1
XQr  yp  vref tl gnd npn13G2 Nx=1
XRp vcc yp gnd rppd w=1u l=2u
XRn vcc yn gnd rppd w=1u l=2u
.ends div3_gate


* Differential OR, 3 units: pair A (ap/an) and pair D (dp/dn) each steer one unit, and one unit of
* offset current always flows into yn. Half-unit loads (rppd m=2, 292 Ohm):
*   both low: yp - yn = -150 mV; one high: +150 mV; both high: +450 mV.
* The sum a + d + 1 crosses zero exactly where a (rising edge) or d (falling edge) does, so the
* duty does not depend on a single-ended threshold. Common mode is vcc - 225 mV in every state;
* the deepest drop is 450 mV on yn (input devices at most 0.45 V forward base-collector, only
* while both inputs are high).
.subckt div3_or vcc gnd ap an dp dn yp yn vbl
XQta ta  vbl tea gnd npn13G2 Nx=1
XRta tea gnd gnd rppd w=1u l=0.5u
XQa1 yn  ap  ta  gnd npn13G2 Nx=1
XQa2 yp  an  ta  gnd npn13G2 Nx=1
XQtd td  vbl ted gnd npn13G2 Nx=1
XRtd ted gnd gnd rppd w=1u l=0.5u
XQd1 yn  dp  td  gnd npn13G2 Nx=1
XQd2 yp  dn  td  gnd npn13G2 Nx=1
* offset: one unit into yn
XQo  yn  vbl teo gnd npn13G2 Nx=1
XRto teo gnd gnd rppd w=1u l=0.5u
XRp vcc yp gnd rppd w=1u l=2u m=2
XRn vcc yn gnd rppd w=1u l=2u m=2
.ends div3_or
