.subckt bias vdd vcc gnd en vbn_cml icp_ref iamp_ref vset vlo vhi vbn_div vbn_div6 itap

* ENABLE
XIp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u          ; enb for the standby pull-downs
XIn enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* BETA MULTIPLIER
XMB1 nb nb gnd gnd sg13_lv_nmos w=1u l=2u             ; diode, unit W/L, long for matching
XMB2 pbm nb sb gnd sg13_lv_nmos w=4u l=2u             ; K = 4 times MB1
XRbm sb gnd gnd rppd w=1u l=110u                       ; sets the current (about 29 kOhm, 4.5 uA)
XMB3 pbm pbm vdd vdd sg13_lv_pmos w=2u l=2u            ; pmos mirror, 1:1
XMB4 nb pbm vdd vdd sg13_lv_pmos w=2u l=2u
XMB5 nb enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u        ; standby: nmos gates to 0
XMB6 pbm en vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; standby: pmos gates to vdd
XMS1 sx enb vdd vdd sg13_lv_pmos w=0.3u l=4u           ; weak pull-up of the sense node (on with en)
XMS2 sx nb gnd gnd sg13_lv_nmos w=1u l=0.5u            ; pulls sx low once the multiplier runs
XMS3 pbm sx s3 gnd sg13_lv_nmos w=0.5u l=0.5u          ; kick: pulls the pmos gates while sx is high
XMS4 s3 en gnd gnd sg13_lv_nmos w=0.5u l=0.13u         ; no kick in standby

* CORE START-UP
XMS5 sy pbm vdd vdd sg13_lv_pmos w=1u l=2u             ; about 2 uA from the multiplier into sy
XMS6 sy ni gnd gnd sg13_lv_nmos w=1u l=2u              ; core running (ni up): sinks more, sy low
XMS7 pg sy s7 gnd sg13_hv_nmos w=2u l=0.5u             ; kick: pulls the core's pmos gates; 2u, not 4u (doc/notes/bias-startup.md)
XMS8 s7 en gnd gnd sg13_hv_nmos w=4u l=0.5u            ; no kick in standby

* HBT CORE
XPa ng pg vcc vcc sg13_hv_pmos w=40u l=2u              ; hv pmos mirror, Vsg about 0.9 V at 20 uA
XPb pg pg vcc vcc sg13_hv_pmos w=40u l=2u              ; diode side; Vds of Pa and Pb within 0.1 V
XNa ng ng na gnd sg13_hv_nmos w=20u l=1u               ; holds na = nb2 with Nb (Vgs about 0.9 V)
XNb pg ng nb2 gnd sg13_hv_nmos w=28u l=1u              ; 1.4x Na: loop gain > 1 at low current
* Self-heating is off in the four low-current HBTs, because the kit's term stopped whole-loop
* transients at the dividers' release. They warm by under 0.5 K (doc/notes/bias-selfheat.md).
XQ1 na na gnd gnd npn13G2 Nx=1 selft=0                 ; Vbe at about 8 uA
XRa na gnd gnd rppd w=2u l=410.9u                      ; Vbe/Ra part; Ra sets I = Veff/Ra (about 53 kOhm)
XR1 nb2 q2 gnd rppd w=2u l=96.1u                       ; dVbe/R1 part; length fitted for flat 10*Icp*R over -40..125 C at tt
XQ2 q2 q2 gnd gnd npn13G2 Nx=8 selft=0                 ; 8x emitter: dVbe = VT ln 8 (plus Nb's share)
XRb nb2 gnd gnd rppd w=2u l=410.9u                     ; equal to Ra
XMoff ng enb gnd gnd sg13_hv_nmos w=1u l=0.5u          ; standby: core off (enb is 1.2 V, enough for hv nmos)

* OUTPUT LEGS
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
XPt itap pg vcc vcc sg13_hv_pmos w=100u l=2u           ; 2.5 I (50 uA) into the oscillator's tap ladder

* REPLICA SWING CONTROL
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

* SCALED REPLICAS
* vbn_div and vbn_div6 bias the scaled dividers, which are built of slices of this cell's own
* replicas (an eighth and a ninth of a unit). Each loop copies the unit's: its own load and level
* shifter against the shared reference side ls2, the same OTA, compensation and follower.
XRl8 vdd r8 gnd rppd w=1u l=18u                        ; 8.05 unit loads (4.72 kOhm): 300 mV at an eighth of a unit
XQr8 r8 vbn_div e8 gnd npn13G2 Nx=1                    ; one slice of the fbdiv stages 2-4
XRe8 e8 gnd gnd rppd w=1u l=6u                         ; 0.10 V, the unit's emitter drop
XPs8 ls8 pg vcc vcc sg13_hv_pmos w=20u l=2u
XMs8 gnd r8 ls8 ls8 sg13_hv_pmos w=10u l=1u
XNt8 tail8 ni st8 gnd sg13_lv_nmos w=4u l=2u
XRst8 st8 gnd gnd rppd w=1u l=20u
XM18 o18 ls8 tail8 gnd sg13_hv_nmos w=20u l=1u
XM28 oo8 ls2 tail8 gnd sg13_hv_nmos w=20u l=1u
XM38 o18 o18 vcc vcc sg13_hv_pmos w=20u l=2u
XM48 oo8 o18 vcc vcc sg13_hv_pmos w=20u l=2u
XCc8 oo8 gnd cap_cmim w=26u l=26u
XQfd8 vcc vcc qfc8 gnd npn13G2 Nx=1 selft=0
XQf8 qfc8 oo8 vbn_div gnd npn13G2 Nx=1 selft=0
XNf8 vbn_div ni sf8 gnd sg13_lv_nmos w=4u l=2u
XRsf8 sf8 gnd gnd rppd w=1u l=20u
XCd8 vbn_div gnd cap_cmim w=26u l=26u
XMoo8 oo8 enb gnd gnd sg13_hv_nmos w=1u l=0.5u
XMls8 ls8 enb gnd gnd sg13_hv_nmos w=1u l=0.5u
XMpd8 vbn_div enb gnd gnd sg13_lv_nmos w=1u l=0.13u

XRl9 vdd r9 gnd rppd w=1u l=20u                        ; 8.93 unit loads (5.24 kOhm): 300 mV at a ninth of a unit
XQr9 r9 vbn_div6 e9 gnd npn13G2 Nx=1                   ; one slice of cml_div2 #5 (three slices: a third of a unit)
XRe9 e9 gnd gnd rppd w=1u l=7u                         ; 0.11 V
XPs9 ls9 pg vcc vcc sg13_hv_pmos w=20u l=2u
XMs9 gnd r9 ls9 ls9 sg13_hv_pmos w=10u l=1u
XNt9 tail9 ni st9 gnd sg13_lv_nmos w=4u l=2u
XRst9 st9 gnd gnd rppd w=1u l=20u
XM19 o19 ls9 tail9 gnd sg13_hv_nmos w=20u l=1u
XM29 oo9 ls2 tail9 gnd sg13_hv_nmos w=20u l=1u
XM39 o19 o19 vcc vcc sg13_hv_pmos w=20u l=2u
XM49 oo9 o19 vcc vcc sg13_hv_pmos w=20u l=2u
XCc9 oo9 gnd cap_cmim w=26u l=26u
XQfd9 vcc vcc qfc9 gnd npn13G2 Nx=1 selft=0
XQf9 qfc9 oo9 vbn_div6 gnd npn13G2 Nx=1 selft=0
XNf9 vbn_div6 ni sf9 gnd sg13_lv_nmos w=4u l=2u
XRsf9 sf9 gnd gnd rppd w=1u l=20u
XCd9 vbn_div6 gnd cap_cmim w=26u l=26u
XMoo9 oo9 enb gnd gnd sg13_hv_nmos w=1u l=0.5u
XMls9 ls9 enb gnd gnd sg13_hv_nmos w=1u l=0.5u
XMpd9 vbn_div6 enb gnd gnd sg13_lv_nmos w=1u l=0.13u

* ESTIMATED WIRE LOADS
Cw_vbn_cml vbn_cml gnd 300f ; estimated wire load, 1500 um at 2 fF/10 um
Cw_vbn_div vbn_div gnd 100f ; estimated wire load, 500 um at 2 fF/10 um (along stages 2-4)
Cw_vbn_div6 vbn_div6 gnd 100f ; estimated wire load, 500 um at 2 fF/10 um
Cw_icp_ref icp_ref gnd 60f ; estimated wire load, 300 um at 2 fF/10 um
Cw_iamp_ref iamp_ref gnd 60f ; estimated wire load, 300 um at 2 fF/10 um
Cw_vset vset gnd 60f ; estimated wire load, 300 um at 2 fF/10 um
Cw_vlo vlo gnd 40f ; estimated wire load, 200 um at 2 fF/10 um
Cw_vhi vhi gnd 40f ; estimated wire load, 200 um at 2 fF/10 um
Cw_itap itap gnd 60f ; estimated wire load, 300 um at 2 fF/10 um
Cw_pg pg gnd 20f ; estimated wire load, 100 um at 2 fF/10 um
Cw_ni ni gnd 20f ; estimated wire load, 100 um at 2 fF/10 um
Cw_oo oo gnd 10f ; estimated wire load, 50 um at 2 fF/10 um
.ends bias
