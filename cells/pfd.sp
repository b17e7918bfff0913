.subckt pfd vdd gnd ref fb en up upb dn dnb
* INPUT BUFFERS
* The same buffer on both inputs, so each flop sees an edge of the same driver whatever the source.
XBR vdd gnd ref refk CELL_pfd_buf
XBF vdd gnd fb fbk CELL_pfd_buf
XCS fbk gnd cap_cmim w=1.155u l=1.155u   ; 2 fF: fb's flop fires 3 ps late against the pump's own charge at zero error

* FLOPS
XFU vdd gnd refk rst up upb yu CELL_pfd_ff
XFD vdd gnd fbk rst dn dnb yd CELL_pfd_ff

* RESET
* rst = not((yu + yd) * en) through an rppd and cap_cmim, whose RC spreads less over corners than
* gate delay. The pulse (116-216 ps over corners) must outlast the flop's output chain, or the flop
* that fired last releases sooner. en low holds rst high.
XPR1 rm yu vdd vdd sg13_lv_pmos w=5u l=0.13u      ; rst's rise is in the reset loop
XPR2 rsi yd rm vdd sg13_lv_pmos w=5u l=0.13u
XPR3 rsi en vdd vdd sg13_lv_pmos w=1u l=0.13u
XNR1 rsi yu nr gnd sg13_lv_nmos w=0.3u l=0.13u    ; the falling edge is not timed
XNR2 rsi yd nr gnd sg13_lv_nmos w=0.3u l=0.13u
XNR3 nr en gnd gnd sg13_lv_nmos w=0.5u l=0.13u
.param rdly=0.5k cdly=2f
XRD rsi rst gnd rppd w=0.5u l={rdly/258*0.5u}
XCD rst gnd cap_cmim w={sqrt(cdly/1.5e-15)*1u} l={sqrt(cdly/1.5e-15)*1u}

* WIRES
Cw_refk refk gnd 1f ; estimated wire load, 5 um at 2 fF/10 um
Cw_fbk fbk gnd 1f ; estimated wire load, 5 um at 2 fF/10 um
Cw_rst rst gnd 4f ; estimated wire load, 20 um at 2 fF/10 um
Cw_up up gnd 4f ; estimated wire load, 20 um at 2 fF/10 um (to the pump)
Cw_upb upb gnd 4f ; estimated wire load, 20 um at 2 fF/10 um
Cw_dn dn gnd 4f ; estimated wire load, 20 um at 2 fF/10 um
Cw_dnb dnb gnd 4f ; estimated wire load, 20 um at 2 fF/10 um
.ends pfd

.subckt CELL_pfd_buf vdd gnd a y
XP1 m a vdd vdd sg13_lv_pmos w=1u l=0.13u     ; light load on the source
XN1 m a gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XP2 y m vdd vdd sg13_lv_pmos w=4u l=0.13u     ; fast edge into the flop's clock
XN2 y m gnd gnd sg13_lv_nmos w=2u l=0.13u
Cw_m m gnd 1f ; estimated wire load, 5 um at 2 fF/10 um
.ends CELL_pfd_buf

* Precharged flop with D = 1. x precharges while ck is low; ck's rise discharges y and q rises.
* rst pulls x low, which restores y. y alone goes to the reset gate, so the output stages stay
* out of the reset loop.
.subckt CELL_pfd_ff vdd gnd ck rst q qn y
XP1 n1 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XP2 x rst n1 vdd sg13_lv_pmos w=0.6u l=0.13u
XN1 x rst gnd gnd sg13_lv_nmos w=1.2u l=0.13u     ; x falls fast against the keeper
XP3 y x vdd vdd sg13_lv_pmos w=6u l=0.13u         ; restores y within the reset loop
XN2 y ck m gnd sg13_lv_nmos w=5u l=0.13u          ; y settles long before the reset
XN3 m x gnd gnd sg13_lv_nmos w=5u l=0.13u

* KEEPERS
XPK x y vdd vdd sg13_lv_pmos w=0.15u l=0.5u       ; x high while y is low, before reset
XPKY y a vdd vdd sg13_lv_pmos w=0.15u l=0.5u      ; y high while ck is low

* POLARITY SPLIT
* c = not a through an inverter, b = a through an always-on transmission gate of similar delay.
XPA a y vdd vdd sg13_lv_pmos w=6u l=0.13u         ; a swings fully within the reset pulse
XNA a y gnd gnd sg13_lv_nmos w=3u l=0.13u
XPC c a vdd vdd sg13_lv_pmos w=3u l=0.13u
XNC c a gnd gnd sg13_lv_nmos w=1.4u l=0.13u
XPT b gnd a vdd sg13_lv_pmos w=2.4u l=0.13u
XNT b vdd a gnd sg13_lv_nmos w=0.9u l=0.13u

* OUTPUTS
* q = not c and qn = not b switch together, so the pump's switch pairs do too.
XPQ q c vdd vdd sg13_lv_pmos w=4u l=0.13u
XNQ q c gnd gnd sg13_lv_nmos w=2u l=0.13u
XPQN qn b vdd vdd sg13_lv_pmos w=4u l=0.13u
XNQN qn b gnd gnd sg13_lv_nmos w=2u l=0.13u

Cw_y y gnd 1f ; estimated wire load, 5 um at 2 fF/10 um
Cw_a a gnd 1f ; estimated wire load, 5 um at 2 fF/10 um
.ends CELL_pfd_ff
