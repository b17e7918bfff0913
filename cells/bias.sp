* bias: beta multiplier with start-up, HBT Vbe/dVbe reference, Icp = Vref/R, CML replica swing control,
* vset / vlo / vhi ladder.
*
* Ports (architecture leaf table): vdd vcc gnd en vbn_cml icp_ref iamp_ref vset vlo vhi
*   en        CMOS 1.2 V, active high; low = standby: every branch off, vbn_cml, vset, vlo, vhi at 0 V,
*             icp_ref and iamp_ref sink nothing.
*   icp_ref   sinks Vref/R = 20 uA at tt (R = rppd w=2u, the loop filter's width). Works from 0.45 V up;
*             the pump's diode-connected pmos sits at about vdd - 0.5 V.
*   iamp_ref  sinks 10 uA (half of icp_ref, same mirror).
*   vbn_cml   base of the unit CML tails; set so that the replica unit load drops 300 mV (I_ref * Rx,
*             a resistor ratio times the reference). Driven by an npn emitter follower; decoupled.
*   vset vlo vhi  0.60 / 0.29 / 0.91 V from a ladder fed by the reference current (gate-only loads).
*
* How it works
*   1. Beta multiplier (lv MOS, rppd, vdd): ~4.5 uA, with its own start-up; its only job is to start
*      the HBT core (a pull-up current for the start-up sense node sy).
*   2. HBT core on vcc (current-mode bandgap): Q1 (Nx=1) and Q2 (Nx=8) + R1 carry the PTAT part,
*      Ra/Rb across each side carry Vbe/Ra; the matched hv nmos pair Na/Nb holds na = nb2 (no op-amp).
*      Branch current I = (Vbe + (Ra/R1) dVbe)/Ra = Veff/Ra, Veff flat in temperature (R1 set so).
*      Nb is 1.4x Na so that the loop gain exceeds one at low current (no lazy low-current state);
*      the 40% is part of the PTAT term that R1 was fitted with.
*   3. The pmos legs (hv, vcc) copy I: into a cascoded nmos mirror (icp_ref, iamp_ref, the replica
*      drop reference Rx, OTA tail, follower bias) and into the ladder. Every ratio is rppd w=2u to
*      rppd w=2u, so Icp*R_filter, the ladder and the drop reference do not depend on rsh or temperature.
*   4. Replica: one unit tail (npn13G2 Nx=1, emitter rppd w=1u l=0.5u) with one unit load (rppd w=1u
*      l=2u) hung from vdd, so its Vce (about 0.8 V) is that of a tail inside a CML stage. An hv nmos
*      OTA (inputs lifted 0.9 V by pmos followers) compares the load drop with the drop of I*Rx and
*      drives vbn_cml through an npn follower (sources the tails' base current, about 0.65 uA each).
*
* Measured with hand decks in the bias run folder (not by signoff). tb_{tt,ss,ff}.sp: DC temperature
* sweep -40..125 C with the pump's diode-connected pmos on icp_ref / iamp_ref, 40 unit tails on vbn_cml
* (collectors at 1.0 V) and the filter's rppd w=2u (6.4 kOhm nominal); tr_*.sp: start from en, 0.2 ns
* max step; tb_check.sp: compliance, supply and load-step checks at tt.
*   10*Icp*R_filter: tt 27 C 1.279 V; 1.278-1.284 V tt, 1.259-1.267 V ss, 1.297-1.304 V ff (-40..125 C)
*   icp_ref 19.92 uA, iamp_ref 9.55 uA at tt 27 C; icp_ref -0.3% at 0.5 V, -1.5% at 0.4 V (vs 0.7 V)
*   vset / vlo / vhi: tt 27 C 0.598 / 0.289 / 0.907 V; ss 125 C 0.594 / 0.287 / 0.901; ff -40 C 0.606 /
*     0.293 / 0.919 (ss at -40 C, not a named corner, gives vhi 0.894)
*   replica drop 0.300 V and unit swing 0.301 V at tt 27 C; 0.291-0.310 V over all corners and
*     temperatures; vbn_cml 0.948 V at tt 27 C (0.859-1.005 V over corners)
*   settling to 1% after en rises: 130 ns worst (tt 125 C); vbn_cml dips 7.6 mV for a 13 uA base-load step
*   standby (en low): 0.23 uW at ff 125 C, 0.09 uW at tt 125 C
*   power at tt 27 C: 1.06 mW (vdd 0.55 mA, of it 0.52 mA in the replica unit; vcc 0.16 mA)

.subckt bias vdd vcc gnd en vbn_cml icp_ref iamp_ref vset vlo vhi

* ---- enable inverter (vdd domain)
XIp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u          ; enb for the standby pull-downs
XIn enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* ---- beta multiplier: I = 2/(k R^2) (1 - 1/sqrt(4))^2, about 4.5 uA at tt
XMB1 nb nb gnd gnd sg13_lv_nmos w=1u l=2u             ; diode, unit W/L, long for matching
XMB2 pbm nb sb gnd sg13_lv_nmos w=4u l=2u             ; K = 4 times MB1
XRbm sb gnd gnd rppd w=1u l=110u                       ; sets the current (about 29 kOhm)
XMB3 pbm pbm vdd vdd sg13_lv_pmos w=2u l=2u            ; pmos mirror, 1:1
XMB4 nb pbm vdd vdd sg13_lv_pmos w=2u l=2u
XMB5 nb enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u        ; standby: nmos gates to 0
XMB6 pbm en vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; standby: pmos gates to vdd
XMS1 sx enb vdd vdd sg13_lv_pmos w=0.3u l=4u           ; weak pull-up of the sense node (on with en)
XMS2 sx nb gnd gnd sg13_lv_nmos w=1u l=0.5u            ; pulls sx low once the multiplier runs
XMS3 pbm sx s3 gnd sg13_lv_nmos w=0.5u l=0.5u          ; kick: pulls the pmos gates while sx is high
XMS4 s3 en gnd gnd sg13_lv_nmos w=0.5u l=0.13u         ; no kick in standby

* ---- start-up of the HBT core from the beta multiplier
XMS5 sy pbm vdd vdd sg13_lv_pmos w=1u l=2u             ; about 2 uA from the multiplier into sy
XMS6 sy ni gnd gnd sg13_lv_nmos w=1u l=2u              ; core running (ni up): sinks more, sy low
XMS7 pg sy s7 gnd sg13_hv_nmos w=2u l=0.5u             ; kick: pulls the core's pmos gates; 2u, not 4u (see doc/notes/bias-startup.md)
XMS8 s7 en gnd gnd sg13_hv_nmos w=4u l=0.5u            ; no kick in standby

* ---- HBT core (vcc): current-mode Vbe/dVbe reference, 20 uA a branch
XPa ng pg vcc vcc sg13_hv_pmos w=40u l=2u              ; hv pmos mirror, Vsg about 0.9 V at 20 uA
XPb pg pg vcc vcc sg13_hv_pmos w=40u l=2u              ; diode side; Vds of Pa and Pb within 0.1 V
XNa ng ng na gnd sg13_hv_nmos w=20u l=1u               ; holds na = nb2 with Nb (Vgs about 0.9 V)
XNb pg ng nb2 gnd sg13_hv_nmos w=28u l=1u              ; 1.4x Na: loop gain > 1 at low current
* Self-heating is off in the four low-current HBTs: they warm by under 0.5 K, and the kit's
* self-heating term stopped whole-loop transients at the dividers' release (doc/notes/bias-selfheat.md).
XQ1 na na gnd gnd npn13G2 Nx=1 selft=0                 ; Vbe at about 8 uA
XRa na gnd gnd rppd w=2u l=410.9u                      ; Vbe/Ra part; Ra sets I = Veff/Ra (about 53 kOhm)
XR1 nb2 q2 gnd rppd w=2u l=96.1u                       ; dVbe/R1 part; length fitted for flat 10*Icp*R over -40..125 C at tt
XQ2 q2 q2 gnd gnd npn13G2 Nx=8 selft=0                 ; 8x emitter: dVbe = VT ln 8 (plus Nb's share)
XRb nb2 gnd gnd rppd w=2u l=410.9u                     ; equal to Ra
XMoff ng enb gnd gnd sg13_hv_nmos w=1u l=0.5u          ; standby: core off (enb is 1.2 V, enough for hv nmos)

* ---- output legs (copies of the branch current I)
XPi pid pg vcc vcc sg13_hv_pmos w=40u l=2u             ; I into the nmos mirror
XPic vcn vcn pid pid sg13_hv_pmos w=40u l=2u           ; stacked diode: holds pid near pg (Vds of Pi = Vds of Pb)
XRc vcn ni gnd rppd w=1u l=46u                         ; 0.25 V: cascode gate vcn above the mirror gate ni
XNdc ni vcn dn gnd sg13_lv_nmos w=4u l=1u              ; cascode of the input side
XNd dn ni sd gnd sg13_lv_nmos w=4u l=2u                ; mirror input, Vgs about 0.5 V
XRsd sd gnd gnd rppd w=1u l=20u                        ; 0.1 V degeneration for matching
XNicpc icp_ref vcn di gnd sg13_lv_nmos w=4u l=1u       ; cascode: icp_ref within 0.5% from 0.45 to 1.2 V
XNicp di ni si gnd sg13_lv_nmos w=4u l=2u              ; 1:1 -> 20 uA
XRsi si gnd gnd rppd w=1u l=20u
XNampc iamp_ref vcn da gnd sg13_lv_nmos w=2u l=1u
XNamp da ni sa gnd sg13_lv_nmos w=2u l=2u              ; 1:2 -> 10 uA
XRsa sa gnd gnd rppd w=1u l=40u
XNxc xr vcn dx gnd sg13_lv_nmos w=4u l=1u
XNx dx ni sx2 gnd sg13_lv_nmos w=4u l=2u               ; I through Rx: the replica's reference drop
XRsx sx2 gnd gnd rppd w=1u l=20u
XRx vdd xr gnd rppd w=2u l=116.6u                      ; 0.30 V = Veff * Rx/Ra (about 15 kOhm)
XPl pld pg vcc vcc sg13_hv_pmos w=20u l=2u             ; I/2 into the ladder
XPlc vhi vhi pld pld sg13_hv_pmos w=20u l=2u           ; stacked diode: Pl's Vds near Pb's
XRh vhi vset gnd rppd w=2u l=239.5u                    ; 0.31 V
XRm vset vlo gnd rppd w=2u l=239.5u                    ; 0.31 V
XRl vlo gnd gnd rppd w=2u l=224.0u                     ; 0.29 V

* ---- replica swing control
XRlr vdd rc gnd rppd w=1u l=2u                         ; unit load (on vdd: Vce of the replica about 0.8 V)
XQr rc vbn_cml re gnd npn13G2 Nx=1                     ; unit tail
XRe re gnd gnd rppd w=1u l=0.5u                        ; unit emitter resistor
XPs1 ls1 pg vcc vcc sg13_hv_pmos w=20u l=2u            ; 10 uA bias of the level shifters
XMs1 gnd rc ls1 ls1 sg13_hv_pmos w=10u l=1u            ; pmos follower: rc + 0.9 V
XPs2 ls2 pg vcc vcc sg13_hv_pmos w=20u l=2u
XMs2 gnd xr ls2 ls2 sg13_hv_pmos w=10u l=1u            ; matched follower: xr + 0.9 V
XNt tail ni st gnd sg13_lv_nmos w=4u l=2u              ; OTA tail 20 uA (node at about 1.0 V)
XRst st gnd gnd rppd w=1u l=20u
XM1 o1 ls1 tail gnd sg13_hv_nmos w=20u l=1u            ; input pair (+: replica side)
XM2 oo ls2 tail gnd sg13_hv_nmos w=20u l=1u            ; (-: reference side)
XM3 o1 o1 vcc vcc sg13_hv_pmos w=20u l=2u              ; mirror load
XM4 oo o1 vcc vcc sg13_hv_pmos w=20u l=2u
XCc oo gnd cap_cmim w=26u l=26u                        ; 1 pF: dominant pole of the swing loop (0.5 pF rang 50%)
XQfd vcc vcc qfc gnd npn13G2 Nx=1 selft=0              ; diode: follower's Vce about 0.8 V, not 1.6 V
XQf qfc oo vbn_cml gnd npn13G2 Nx=1 selft=0            ; emitter follower: sources the tails' base current
XNf vbn_cml ni sf gnd sg13_lv_nmos w=4u l=2u           ; follower pull-down, 20 uA
XRsf sf gnd gnd rppd w=1u l=20u
XCd vbn_cml gnd cap_cmim w=26u l=26u                   ; 1 pF decoupling of vbn_cml
XMoo oo enb gnd gnd sg13_hv_nmos w=1u l=0.5u           ; standby: follower off
XMls1 ls1 enb gnd gnd sg13_hv_nmos w=1u l=0.5u         ; standby: OTA pair off (else 35 uA leak, doc/notes/bias-standby-leak.md)
XMls2 ls2 enb gnd gnd sg13_hv_nmos w=1u l=0.5u
XMpd vbn_cml enb gnd gnd sg13_lv_nmos w=1u l=0.13u     ; standby: vbn_cml to 0 V, every CML tail off

* ---- estimated wire loads
Cw_vbn_cml vbn_cml gnd 300f ; estimated wire load, 1500 um at 2 fF/10 um
Cw_icp_ref icp_ref gnd 60f ; estimated wire load, 300 um at 2 fF/10 um
Cw_iamp_ref iamp_ref gnd 60f ; estimated wire load, 300 um at 2 fF/10 um
Cw_vset vset gnd 60f ; estimated wire load, 300 um at 2 fF/10 um
Cw_vlo vlo gnd 40f ; estimated wire load, 200 um at 2 fF/10 um
Cw_vhi vhi gnd 40f ; estimated wire load, 200 um at 2 fF/10 um
Cw_pg pg gnd 20f ; estimated wire load, 100 um at 2 fF/10 um
Cw_ni ni gnd 20f ; estimated wire load, 100 um at 2 fF/10 um
Cw_oo oo gnd 10f ; estimated wire load, 50 um at 2 fF/10 um
.ends bias
