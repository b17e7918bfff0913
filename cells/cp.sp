* cp: current-steering charge pump of fumarole-clock, lv MOS at vdd (1.2 V).
* Ports (architecture, leaf blocks):
*   vdd gnd up upb dn dnb en preset vset icp_ref trim0 trim1 trim2 vctrl
*
* Up current (pmos segments) steers to vctrl while up is high, else to the dummy node; the down
* current (nmos segments) likewise. Two amplifiers:
*  - the dummy amplifier (unity follower) holds the dummy node at vctrl, so the sources' drains
*    sit at the same voltage whether steered or not (no charge sharing at switching);
*    with preset high its input is vset and its output drives vctrl (through the preset switch);
*  - the replica amplifier sets the down sources' gate (vbn) so that a replica branch (one up
*    unit and one down unit with unit switches, its middle node nr) sits at vctrl: the down
*    current then equals the up current at the present vctrl (up/down match over 0.25-0.95 V,
*    which the sources' output resistance alone does not give on this kit: see
*    doc/notes/cp-mismatch.md). Measured (cp DC bench, 20 uA ideal sink, code 4): up-down
*    mismatch within 0.41% at tt and 0.76% at ss over vctrl 0.25-0.95 V; Icp 200.4 / 199.2 /
*    190.4 uA at tt and 198.8 / 197.6 / 174.6 uA at ss for vctrl 0.25 / 0.6 / 0.95 V.
* Both amplifiers take their tail currents from icp_ref: the bias cell's iamp_ref (10 uA) has no
* port on this cell (the cp's ports are fixed as listed), so their bias is mirrored from the
* 20 uA at icp_ref instead.
* Current: icp_ref sinks 20 uA from the diode XPD (one unit). Icp = I0*(0.6 + 0.2*trim0 +
* 0.2*trim1 + 0.4*trim2), I0 = 200 uA = 10 units: base 6 units, trim0 2, trim1 2, trim2 4.
* en low (hold): every switch to vctrl opens; the sources switch off and the far side of each
* vctrl switch is pulled to the opposite rail (up side to gnd, down side to vdd, preset and vset
* paths to vdd), so every off switch on vctrl sees a reverse gate-source voltage. What is left
* is the p+/nwell junction of the up switch's drain (about 85-130 pA per um of width at 125 C,
* hence its small 6 um: doc/notes/cp-hold-leakage.md). Measured leakage into vctrl at 125 C,
* vctrl 0.25-0.95 V: at most 0.52 nA (ss), 0.90 nA (ff models at 125 C), bias on or off.
* preset high (with en): no pump current reaches vctrl; the dummy amplifier drives vctrl to vset.

* ---- gates (minimum length; nmos:pmos 1:2). Parameter k scales a gate's widths: the four
* switch drivers use k=4 so that the switch gates swing fully within the PFD's reset pulse
* (with k=1 the down switch's gate reached only 0.9 V in 140 ps: doc/notes/cp-switch-drive.md).
.subckt CELL_cp_inv vdd gnd a y k=1
XP y a vdd vdd sg13_lv_pmos w={k*1u} l=0.13u
XN y a gnd gnd sg13_lv_nmos w={k*0.5u} l=0.13u
.ends CELL_cp_inv
.subckt CELL_cp_nand2 vdd gnd a b y k=1
XP1 y a vdd vdd sg13_lv_pmos w={k*1u} l=0.13u
XP2 y b vdd vdd sg13_lv_pmos w={k*1u} l=0.13u
XN1 y a m gnd sg13_lv_nmos w={k*1u} l=0.13u
XN2 m b gnd gnd sg13_lv_nmos w={k*1u} l=0.13u
.ends CELL_cp_nand2
.subckt CELL_cp_nor2 vdd gnd a b y k=1
XP1 m b vdd vdd sg13_lv_pmos w={k*2u} l=0.13u
XP2 y a m vdd sg13_lv_pmos w={k*2u} l=0.13u
XN1 y a gnd gnd sg13_lv_nmos w={k*0.5u} l=0.13u
XN2 y b gnd gnd sg13_lv_nmos w={k*0.5u} l=0.13u
.ends CELL_cp_nor2
* y = not((a + b) * c)
.subckt CELL_cp_oai21 vdd gnd a b c y k=1
XP1 m b vdd vdd sg13_lv_pmos w={k*2u} l=0.13u
XP2 y a m vdd sg13_lv_pmos w={k*2u} l=0.13u
XP3 y c vdd vdd sg13_lv_pmos w={k*1u} l=0.13u
XN1 y a n gnd sg13_lv_nmos w={k*1u} l=0.13u
XN2 y b n gnd sg13_lv_nmos w={k*1u} l=0.13u
XN3 n c gnd gnd sg13_lv_nmos w={k*1u} l=0.13u
.ends CELL_cp_oai21
* y = not(a * b + c)
.subckt CELL_cp_aoi21 vdd gnd a b c y k=1
XP1 m a vdd vdd sg13_lv_pmos w={k*2u} l=0.13u
XP2 m b vdd vdd sg13_lv_pmos w={k*2u} l=0.13u
XP3 y c m vdd sg13_lv_pmos w={k*2u} l=0.13u
XN1 y a n gnd sg13_lv_nmos w={k*1u} l=0.13u
XN2 n b gnd gnd sg13_lv_nmos w={k*1u} l=0.13u
XN3 y c gnd gnd sg13_lv_nmos w={k*0.5u} l=0.13u
.ends CELL_cp_aoi21

* ---- amplifier: out follows inp - inn; complementary inputs (pmos pair for low inputs, nmos
* pair for high ones) so that it works over vctrl 0.25-0.95 V at 1.14 V. Each half has a
* 20 uA tail and diode loads on both drains, mirrored to the output (push and pull), so the
* output can sit anywhere between the rails whatever the input level (a five-transistor
* stage's output cannot go below its own tail node: doc/notes/cp-replica-amp.md).
.subckt CELL_cp_ota vdd gnd inp inn out vbp vbt
* pmos half: tail 20 uA = one pmos unit (80u/0.7u from vbp); pair 16u/0.5u (weak inversion:
* high gm for the current, low Vsg for headroom); nmos diode loads 4u/2u (long: output
* resistance, so the mirrors copy across unequal drain voltages with little systematic offset).
XPT tp vbp vdd vdd sg13_lv_pmos w=80u l=0.7u ng=8
XP1 d1 inp tp vdd sg13_lv_pmos w=16u l=0.5u ng=2
XP2 d3 inn tp vdd sg13_lv_pmos w=16u l=0.5u ng=2
XN3 d1 d1 gnd gnd sg13_lv_nmos w=4u l=2u
XN5 d3 d3 gnd gnd sg13_lv_nmos w=4u l=2u
* pull from out with d1's current; push into out with d3's current (via the pmos diode p3)
XN4 out d1 gnd gnd sg13_lv_nmos w=4u l=2u
XN6 p3 d3 gnd gnd sg13_lv_nmos w=4u l=2u
XP9 p3 p3 vdd vdd sg13_lv_pmos w=24u l=1u ng=2
XP10 out p3 vdd vdd sg13_lv_pmos w=24u l=1u ng=2
* nmos half: tail 20 uA = the vbt unit (10u/1u); pair 8u/0.5u; pmos diode loads 24u/1u (wide: low Vsg, so the pair keeps
* its drain-source voltage with inputs at 0.95 V and vdd 1.14 V).
XNT tn vbt gnd gnd sg13_lv_nmos w=10u l=1u ng=2
XN1 e1 inp tn gnd sg13_lv_nmos w=8u l=0.5u ng=2
XN2 e2 inn tn gnd sg13_lv_nmos w=8u l=0.5u ng=2
XP5 e1 e1 vdd vdd sg13_lv_pmos w=24u l=1u ng=2
XP6 e2 e2 vdd vdd sg13_lv_pmos w=24u l=1u ng=2
* push into out with e1's current; pull from out with e2's current (via the nmos diode q2)
XP7 out e1 vdd vdd sg13_lv_pmos w=24u l=1u ng=2
XP8 q2 e2 vdd vdd sg13_lv_pmos w=24u l=1u ng=2
XN7 q2 q2 gnd gnd sg13_lv_nmos w=4u l=2u
XN9 out q2 gnd gnd sg13_lv_nmos w=4u l=2u
.ends CELL_cp_ota

* ---- source groups: mu units each; the gate goes to the bias line through a transmission
* gate when on, to the off rail when off (no series switch in the 0.19 V of up headroom).
* pmos unit: 80u/0.7u (ng=8) carries 20 uA near weak inversion (low saturation voltage for the
* 0.19 V of up headroom at ss); 0.7u long for output resistance within that headroom.
.subckt CELL_cp_grpp vdd gnd vbp on onb x mu=2
XT1 g on vbp gnd sg13_lv_nmos w=0.5u l=0.13u
XT2 g onb vbp vdd sg13_lv_pmos w=1u l=0.13u
XOFF g on vdd vdd sg13_lv_pmos w=1u l=0.13u
XS x g vdd vdd sg13_lv_pmos w=80u l=0.7u ng=8 m={mu}
.ends CELL_cp_grpp
* nmos unit: 10u/1u (ng=2), gate vbn from the replica loop.
.subckt CELL_cp_grpn gnd vdd vbn on onb x mu=2
XT1 g on vbn gnd sg13_lv_nmos w=0.5u l=0.13u
XT2 g onb vbn vdd sg13_lv_pmos w=1u l=0.13u
XOFF g onb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XS x g gnd gnd sg13_lv_nmos w=10u l=1u ng=2 m={mu}
.ends CELL_cp_grpn

.subckt cp vdd gnd up upb dn dnb en preset vset icp_ref trim0 trim1 trim2 vctrl
* ---- control ----
XI1 vdd gnd en enb CELL_cp_inv
XI2 vdd gnd preset prb CELL_cp_inv
* run = en * not preset: steering to vctrl allowed
XG1 vdd gnd enb preset run CELL_cp_nor2
XI3 vdd gnd run runb CELL_cp_inv
* pr = en * preset: preset path on
XG2 vdd gnd enb prb pr CELL_cp_nor2
XI4 vdd gnd pr prn CELL_cp_inv
* trim groups on with en
XG3 vdd gnd en trim0 t0b CELL_cp_nand2
XI5 vdd gnd t0b t0 CELL_cp_inv
XG4 vdd gnd en trim1 t1b CELL_cp_nand2
XI6 vdd gnd t1b t1 CELL_cp_inv
XG5 vdd gnd en trim2 t2b CELL_cp_nand2
XI7 vdd gnd t2b t2 CELL_cp_inv
* ---- switch gates: each one gate from up, upb, dn or dnb (aligned edges) ----
* gpv: up -> vctrl pmos, on (low) when up*run
XG6 vdd gnd up run gpv CELL_cp_nand2 k=4
* gpd: up -> dummy pmos, on (low) when en * not(up*run) = not((upb + runb) * en)
XG7 vdd gnd upb runb en gpd CELL_cp_oai21 k=4
* gnv: vctrl -> down nmos, on (high) when dn*run = nor(dnb, runb)
XG8 vdd gnd dnb runb gnv CELL_cp_nor2 k=4
* gnd_: dummy -> down nmos, on (high) when en * not(dn*run) = not(dn*run + enb)
XG9 vdd gnd dn run enb gnd_ CELL_cp_aoi21 k=4

* ---- bias ----
* XPD: diode at icp_ref, one pmos unit (20 uA from the bias cell).
XPD icp_ref icp_ref vdd vdd sg13_lv_pmos w=80u l=0.7u ng=8
* vbt: tail bias for the amplifiers' nmos halves: one pmos unit into an nmos diode 10u/1u.
XPB1 vbt icp_ref vdd vdd sg13_lv_pmos w=80u l=0.7u ng=8
XNB1 vbt vbt gnd gnd sg13_lv_nmos w=10u l=1u ng=2

* ---- up sources (to xu) and down sources (from xd) ----
XUB vdd gnd icp_ref en enb xu CELL_cp_grpp mu=6
XU0 vdd gnd icp_ref t0 t0b xu CELL_cp_grpp mu=2
XU1 vdd gnd icp_ref t1 t1b xu CELL_cp_grpp mu=2
XU2 vdd gnd icp_ref t2 t2b xu CELL_cp_grpp mu=4
XDB gnd vdd vbn en enb xd CELL_cp_grpn mu=6
XD0 gnd vdd vbn t0 t0b xd CELL_cp_grpn mu=2
XD1 gnd vdd vbn t1 t1b xd CELL_cp_grpn mu=2
XD2 gnd vdd vbn t2 t2b xd CELL_cp_grpn mu=4
* ---- steering switches: minimum length, ten unit switches in parallel (pmos 0.6u, nmos 0.8u),
* the replica's switch being one unit, so the replica sees the same drop at I0 (a single wide
* device differs from the narrow replica by some 20 mV of drop: cp-mismatch note). The pmos
* unit is small for hold leakage (its drain junction on vctrl); the replica loop cancels the
* up/down mismatch its drop would cause, not the loss of Icp at vctrl 0.95 V (-12% at ss). ----
XSPV vctrl gpv xu vdd sg13_lv_pmos w=0.6u l=0.13u m=10
XSPD dum gpd xu vdd sg13_lv_pmos w=0.6u l=0.13u m=10
XSNV vctrl gnv xd gnd sg13_lv_nmos w=0.8u l=0.13u m=10
XSND dum gnd_ xd gnd sg13_lv_nmos w=0.8u l=0.13u m=10
* hold: xu to gnd, xd to vdd (reverse gate-source voltage on the off vctrl switches)
XHU xu enb gnd gnd sg13_lv_nmos w=1u l=0.13u
XHD xd en vdd vdd sg13_lv_pmos w=2u l=0.13u

* ---- replica branch: one source unit and one unit switch each side (a unit is 1/10 of I0),
* always on; its middle node nr is held at vctrl by the replica amplifier via vbn ----
XRP rpu icp_ref vdd vdd sg13_lv_pmos w=80u l=0.7u ng=8
XRSP nr gnd rpu vdd sg13_lv_pmos w=0.6u l=0.13u
XRSN nr vdd rnd gnd sg13_lv_nmos w=0.8u l=0.13u
XRN rnd vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=2
XAR vdd gnd nr vctrl vbn icp_ref vbt CELL_cp_ota
* Two-stage loop: the amplifier drives vbn (high impedance: full gain), the replica's down
* unit is the second stage into nr. Miller compensation vbn-nr: 1 pF cap_cmim with a 5 kohm
* rppd in series (moves the right-half-plane zero of the Miller capacitor into the left half).
XRZ vbn nz1 gnd rppd w=0.5u l={(5k-70)/258*0.5u}
XCC nz1 nr cap_cmim w=25.8u l=25.8u

* ---- dummy amplifier: unity follower of inp (vctrl, or vset in preset) onto dum ----
XAD vdd gnd inp dum dum icp_ref vbt CELL_cp_ota
* dum reservoir: 1 pF cap_cmim holds the dummy node through unpaired pulses.
XCD dum gnd cap_cmim w=25.8u l=25.8u
* input select: vctrl through a transmission gate (on unless preset); vset through two nmos in
* series whose middle node is pulled to vdd when off (reverse bias towards inp and vctrl).
XMA1 inp prn vctrl gnd sg13_lv_nmos w=0.5u l=0.13u
XMA2 inp pr vctrl vdd sg13_lv_pmos w=0.15u l=0.13u
XMB1 vset pr ms gnd sg13_lv_nmos w=0.5u l=0.13u
XMB2 ms pr inp gnd sg13_lv_nmos w=0.5u l=0.13u
XMB3 ms pr vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* preset switch dum -> vctrl: two nmos 1.5u in series, middle pulled to vdd when off (width
* kept small for hold leakage; preset from 0.30 V reaches 0.57 V in 2.2 us at tt, the dummy
* amplifier's output current being the limit).
XPS1 dum pr mp gnd sg13_lv_nmos w=1.5u l=0.13u
XPS2 mp pr vctrl gnd sg13_lv_nmos w=1.5u l=0.13u
XPS3 mp pr vdd vdd sg13_lv_pmos w=0.3u l=0.13u

Cw_vctrl vctrl gnd 20f ; estimated wire load, 100 um at 2 fF/10 um (to the filter)
Cw_xu xu gnd 10f ; estimated wire load, 50 um at 2 fF/10 um (source array)
Cw_xd xd gnd 10f ; estimated wire load, 50 um at 2 fF/10 um (source array)
Cw_dum dum gnd 10f ; estimated wire load, 50 um at 2 fF/10 um
Cw_vbn vbn gnd 10f ; estimated wire load, 50 um at 2 fF/10 um
Cw_icp_ref icp_ref gnd 10f ; estimated wire load, 50 um at 2 fF/10 um
.ends cp
