* cml2cmos: CML (emitter-follower level, vcc domain) to 1.2 V CMOS, fumarole-clock.
* Ports in the order of the architecture's leaf-block table.
*   inp/inn  CML at EF level (common mode about vcc-1.0 V), 500 MHz; measured with 600 mVppd
*   en       CMOS, active high; low: every current off and out low
*   out      CMOS (0 / vdd), high while inp > inn
* How: an npn pair switches a tail of about 75 uA (tt); its collector currents are folded out of the vcc
* domain by sg13_hv_pmos mirrors (the npn collectors sit one hv |Vgs| below vcc, so the pair never
* saturates at EF-level inputs) into lv nmos diodes. Branch p is mirrored up by an lv pmos mirror
* from vdd, branch n pulls down: node x compares the two currents and swings rail to rail in the
* vdd domain; two inverters square it. No lv device sees more than vdd.
* The tail bias comes from en through a resistor: en low means no current anywhere, and an nmos
* on x (gate enb) holds x, and so out, low.
.subckt cml2cmos vcc vdd gnd inp inn en out
* ---- bias from en ----
XRb en nb gnd rppd w=0.5u l=48u                    ; about 25 kohm: 22-30 uA from en over corners
XMb nb nb gnd gnd sg13_lv_nmos w=1u l=0.5u         ; bias diode (long: mirror accuracy)
XMt e nb gnd gnd sg13_lv_nmos w=3u l=0.5u          ; tail, x3: about 75 uA at tt
* ---- input pair ----
XQ1 cp inp e gnd npn13G2 Nx=1                      ; steers the tail to branch p while inp > inn
XQ2 cn inn e gnd npn13G2 Nx=1                      ; branch n
* ---- fold out of vcc (hv pmos, 1:1) ----
XP1 cp cp vcc vcc sg13_hv_pmos w=16u l=0.5u         ; diode load of branch p, cp about vcc-1 V
XP1m fp cp vcc vcc sg13_hv_pmos w=16u l=0.5u        ; mirror: branch p current into the vdd domain
XP2 cn cn vcc vcc sg13_hv_pmos w=16u l=0.5u         ; diode load of branch n
XP2m fn cn vcc vcc sg13_hv_pmos w=16u l=0.5u        ; mirror of branch n
* ---- vdd domain: current comparator at x ----
XN1 fp fp gnd gnd sg13_lv_nmos w=2u l=0.25u        ; diode of branch p (hv pmos drain about 0.5 V)
XN1m gp fp gnd gnd sg13_lv_nmos w=2u l=0.25u       ; mirror to the pmos diode
XP3 gp gp vdd vdd sg13_lv_pmos w=4u l=0.25u        ; pmos diode
XP3m x gp vdd vdd sg13_lv_pmos w=5u l=0.25u        ; pulls x up with branch p's current; 1.25x so that
*                                                    x's rise (one mirror more) keeps pace: duty 50%
XN2 fn fn gnd gnd sg13_lv_nmos w=2u l=0.25u        ; diode of branch n
XN2m x fn gnd gnd sg13_lv_nmos w=2u l=0.25u        ; pulls x down with branch n's current
* ---- enable and output ----
XMep enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; enb = not(en)
XMen enb en gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMx x enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u      ; en low: x (and out) low
XMi1p y x vdd vdd sg13_lv_pmos w=1u l=0.13u        ; first inverter
XMi1n y x gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMi2p out y vdd vdd sg13_lv_pmos w=2u l=0.13u      ; output inverter (drives a tspc_div2 clock)
XMi2n out y gnd gnd sg13_lv_nmos w=1u l=0.13u
* ---- estimated wire loads ----
Cw_x x gnd 1f      ; estimated wire load, 5 um at 2 fF/10 um
Cw_out out gnd 4f  ; estimated wire load, 20 um at 2 fF/10 um
.ends cml2cmos
