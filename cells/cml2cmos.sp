.subckt cml2cmos vcc vdd gnd inp inn en out
* BIAS FROM EN
XRb en nb gnd rppd w=0.5u l=48u                    ; about 25 kohm: en low turns every current off
XMb nb nb gnd gnd sg13_lv_nmos w=1u l=0.5u         ; bias diode (long: mirror accuracy)
XMt e nb gnd gnd sg13_lv_nmos w=3u l=0.5u          ; tail x3: a small pair, still unsaturated at EF level
* INPUT PAIR
XQ1 cp inp e gnd npn13G2 Nx=1                      ; steers the tail to branch p while inp > inn
XQ2 cn inn e gnd npn13G2 Nx=1                      ; branch n
* FOLD OUT OF VCC
XP1 cp cp vcc vcc sg13_hv_pmos w=16u l=0.5u         ; wide: keeps cp near vcc - 1 V, so the pair never saturates
XP1m fp cp vcc vcc sg13_hv_pmos w=16u l=0.5u        ; mirror: branch p current into the vdd domain
XP2 cn cn vcc vcc sg13_hv_pmos w=16u l=0.5u         ; diode load of branch n
XP2m fn cn vcc vcc sg13_hv_pmos w=16u l=0.5u        ; mirror of branch n
* CURRENT COMPARATOR
XN1 fp fp gnd gnd sg13_lv_nmos w=2u l=0.25u        ; diode of branch p (hv pmos drain about 0.5 V)
XN1m gp fp gnd gnd sg13_lv_nmos w=2u l=0.25u       ; mirror to the pmos diode
XP3 gp gp vdd vdd sg13_lv_pmos w=4u l=0.25u        ; pmos diode
XP3m x gp vdd vdd sg13_lv_pmos w=5u l=0.25u        ; pulls x up with branch p's current; 1.25x so that
*                                                    x's rise (one mirror more) keeps pace: duty 50%
XN2 fn fn gnd gnd sg13_lv_nmos w=2u l=0.25u        ; diode of branch n
XN2m x fn gnd gnd sg13_lv_nmos w=2u l=0.25u        ; pulls x down with branch n's current
* ENABLE AND OUTPUT
XMep enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; enb = not(en)
XMen enb en gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMx x enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u      ; en low: x (and out) low
XMi1p y x vdd vdd sg13_lv_pmos w=1u l=0.13u        ; first inverter
XMi1n y x gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMi2p out y vdd vdd sg13_lv_pmos w=2u l=0.13u      ; output inverter (drives a tspc_div2 clock)
XMi2n out y gnd gnd sg13_lv_nmos w=1u l=0.13u
* ESTIMATED WIRE LOADS
Cw_x x gnd 1f      ; estimated wire load, 5 um at 2 fF/10 um
Cw_out out gnd 4f  ; estimated wire load, 20 um at 2 fF/10 um
.ends cml2cmos
