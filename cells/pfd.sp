* pfd: tri-state phase-frequency detector of fumarole-clock, lv MOS at vdd (1.2 V).
* Ports (architecture, leaf blocks): vdd gnd ref fb en up upb dn dnb
*
* Two resettable D flip-flops with D tied high (single-phase, precharged; one per input) and
* an AND with a reset delay. up rises on ref's rising edge, dn on fb's; when both are high,
* rst rises after the delay and clears both (the overlap at zero phase error is the reset
* pulse, 100-200 ps over corners: no dead zone). en low holds rst high: up, dn held low.
* The reset loop is three gates plus an rppd-cap_cmim RC: the RC part spreads less over
* corners than gate delay, which keeps the pulse inside 100-200 ps from ff to ss.
* upb/dnb come from the same internal node as up/dn through one stage each (an inverter for
* one polarity, an always-on transmission gate for the other) and one output inverter, so the
* complementary pair switches together: skew between up and upb (and dn, dnb) crossings at
* most 2.5 ps at ss, 1.6 ps at tt (pfd bench, 15 fF loads).
* Known fault, reduced not removed (doc/notes/pfd-reset-nonlinearity.md): the flop that fired
* first releases later than the other (5.5 ps at 20 ps skew, 11.9 ps at 100 ps, tt), so the
* width difference grows about 1.3 times as fast as the skew near zero.
* Lengths are the minimum 0.13u (speed); nmos:pmos widths 1:2 (rise/fall balance) unless noted.

* CELL_pfd_ff: resettable flip-flop, D = 1.
*   x precharges high while ck is low and rst low; on ck's rise y discharges (N2, N3), a
*   (= not y) rises, and q rises. rst high pulls x low, which turns P3 on: y high, q low.
*   x stays low while ck is high (P1 off), so the flop cannot fire again until the next rise.
*   y itself goes to the reset gate (keeps the output stages out of the reset loop).
.subckt CELL_pfd_ff vdd gnd ck rst q qn y
XP1 n1 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XP2 x rst n1 vdd sg13_lv_pmos w=0.6u l=0.13u
* N1: pulls x low on reset; 1.2u so that x falls fast against the keeper (reset loop).
XN1 x rst gnd gnd sg13_lv_nmos w=1.2u l=0.13u
* P3 restores y after reset (4u: in the reset loop); N2/N3 (3u) discharge y on the clock edge.
XP3 y x vdd vdd sg13_lv_pmos w=4u l=0.13u
XN2 y ck m gnd sg13_lv_nmos w=3u l=0.13u
XN3 m x gnd gnd sg13_lv_nmos w=3u l=0.13u
* weak keepers (minimum width, 0.5u long): x held high while y is low (ck high, before reset);
* y held high while a is low (ck low). Each is overridden by the switching device.
XPK x y vdd vdd sg13_lv_pmos w=0.15u l=0.5u
XPKY y a vdd vdd sg13_lv_pmos w=0.15u l=0.5u
* a = not y: the only gate on y besides the reset gate and the keeper. 3u/1.5u, with c and b
* sized after it: a must swing fully within the reset pulse even for the flop that fired last
* (with a at 1u/0.5u the later flop's output was cut short: pfd-reset-nonlinearity note).
XPA a y vdd vdd sg13_lv_pmos w=3u l=0.13u
XNA a y gnd gnd sg13_lv_nmos w=1.5u l=0.13u
* polarity split from a: c = not a (inverter), b = a (always-on transmission gate of similar
* delay); the output inverters give q = not c = a = not y and qn = not b = y, aligned.
XPC c a vdd vdd sg13_lv_pmos w=3u l=0.13u
XNC c a gnd gnd sg13_lv_nmos w=1.4u l=0.13u
XPT b gnd a vdd sg13_lv_pmos w=2.4u l=0.13u
XNT b vdd a gnd sg13_lv_nmos w=0.9u l=0.13u
* output inverters drive the pump's gate logic.
XPQ q c vdd vdd sg13_lv_pmos w=4u l=0.13u
XNQ q c gnd gnd sg13_lv_nmos w=2u l=0.13u
XPQN qn b vdd vdd sg13_lv_pmos w=4u l=0.13u
XNQN qn b gnd gnd sg13_lv_nmos w=2u l=0.13u
Cw_y y gnd 1f ; estimated wire load, 5 um at 2 fF/10 um
Cw_a a gnd 1f ; estimated wire load, 5 um at 2 fF/10 um
.ends CELL_pfd_ff

.subckt pfd vdd gnd ref fb en up upb dn dnb
XFU vdd gnd ref rst up upb yu CELL_pfd_ff
XFD vdd gnd fb rst dn dnb yd CELL_pfd_ff
* AND with reset delay, in one gate: rst = not((yu + yd) * en) (OAI21). y falls when its flop
* fires, so rst rises once both have fired; en low holds rst high (both cleared and held).
* The loop yu/yd -> rst -> x -> y is three gates; rdly/cdly (an rppd from the gate to rst and
* a cap_cmim on rst) add a delay that spreads less over corners than gate delay.
* pmos stack 5u each: rst's rise is in the loop; nmos 0.3u (the falling edge is not timed).
XPR1 rm yu vdd vdd sg13_lv_pmos w=5u l=0.13u
XPR2 rsi yd rm vdd sg13_lv_pmos w=5u l=0.13u
XPR3 rsi en vdd vdd sg13_lv_pmos w=1u l=0.13u
XNR1 rsi yu nr gnd sg13_lv_nmos w=0.3u l=0.13u
XNR2 rsi yd nr gnd sg13_lv_nmos w=0.3u l=0.13u
XNR3 nr en gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* reset delay: rppd 0.5u wide (about 258 ohm/sq) from the gate output to rst, whose load is
* the four reset gates plus cap_cmim cdly. rdly sets the reset pulse: 1.0k gives 104 / 138 /
* 189 ps at ff / tt / ss (pfd bench, outputs loaded with 15 fF); the RC part spreads over
* corners as rppd x cmim (0.80..1.23) against about 0.72..1.39 for the gates.
.param rdly=1.0k cdly=2f
XRD rsi rst gnd rppd w=0.5u l={rdly/258*0.5u}
XCD rst gnd cap_cmim w={sqrt(cdly/1.5e-15)*1u} l={sqrt(cdly/1.5e-15)*1u}
Cw_rst rst gnd 4f ; estimated wire load, 20 um at 2 fF/10 um
Cw_up up gnd 4f ; estimated wire load, 20 um at 2 fF/10 um (to the pump)
Cw_upb upb gnd 4f ; estimated wire load, 20 um at 2 fF/10 um
Cw_dn dn gnd 4f ; estimated wire load, 20 um at 2 fF/10 um
Cw_dnb dnb gnd 4f ; estimated wire load, 20 um at 2 fF/10 um
.ends pfd
