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

* Amplifier with complementary input pairs, so it works over vctrl 0.25-0.95 V at 1.14 V. Both
* drains of each pair go into diodes mirrored to the output as push and pull, so the output can
* sit anywhere between the rails whatever the input level.
.subckt CELL_cp_ota vdd gnd inp inn out vbp vbt
* PMOS HALF
XPT tp vbp vdd vdd sg13_lv_pmos w=80u l=0.7u ng=8     ; 20 uA tail, one source unit
XP1 d1 inp tp vdd sg13_lv_pmos w=16u l=0.5u ng=2      ; weak inversion: gm and low Vsg for headroom
XP2 d3 inn tp vdd sg13_lv_pmos w=16u l=0.5u ng=2
XN3 d1 d1 gnd gnd sg13_lv_nmos w=4u l=2u              ; long loads: mirrors copy across unequal drains
XN5 d3 d3 gnd gnd sg13_lv_nmos w=4u l=2u
XN4 out d1 gnd gnd sg13_lv_nmos w=4u l=2u
XN6 p3 d3 gnd gnd sg13_lv_nmos w=4u l=2u
XP9 p3 p3 vdd vdd sg13_lv_pmos w=24u l=1u ng=2
XP10 out p3 vdd vdd sg13_lv_pmos w=24u l=1u ng=2
* NMOS HALF
XNT tn vbt gnd gnd sg13_lv_nmos w=10u l=1u ng=2       ; 20 uA tail from vbt
XN1 e1 inp tn gnd sg13_lv_nmos w=8u l=0.5u ng=2
XN2 e2 inn tn gnd sg13_lv_nmos w=8u l=0.5u ng=2
XP5 e1 e1 vdd vdd sg13_lv_pmos w=24u l=1u ng=2        ; wide loads: the pair keeps its Vds at 0.95 V in, 1.14 V supply
XP6 e2 e2 vdd vdd sg13_lv_pmos w=24u l=1u ng=2
XP7 out e1 vdd vdd sg13_lv_pmos w=24u l=1u ng=2
XP8 q2 e2 vdd vdd sg13_lv_pmos w=24u l=1u ng=2
XN7 q2 q2 gnd gnd sg13_lv_nmos w=4u l=2u
XN9 out q2 gnd gnd sg13_lv_nmos w=4u l=2u
.ends CELL_cp_ota

* Source groups of mu units. The gate goes to the bias line through a transmission gate when on
* and to the off rail when off, so no series switch eats the 0.19 V of up headroom at ss.
.subckt CELL_cp_grpp vdd gnd vbp on onb x mu=2
XT1 g on vbp gnd sg13_lv_nmos w=0.5u l=0.13u
XT2 g onb vbp vdd sg13_lv_pmos w=1u l=0.13u
XOFF g on vdd vdd sg13_lv_pmos w=1u l=0.13u
XS x g vdd vdd sg13_lv_pmos w=80u l=0.7u ng=8 m={mu}  ; 20 uA a unit near weak inversion, 0.7u for output resistance
.ends CELL_cp_grpp

.subckt CELL_cp_grpn gnd vdd vbn on onb x mu=2
XT1 g on vbn gnd sg13_lv_nmos w=0.5u l=0.13u
XT2 g onb vbn vdd sg13_lv_pmos w=1u l=0.13u
XOFF g onb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XS x g gnd gnd sg13_lv_nmos w=10u l=1u ng=2 m={mu}
.ends CELL_cp_grpn

.subckt cp vdd gnd up upb dn dnb en preset vset icp_ref iamp_ref trim0 trim1 trim2 vctrl
* CONTROL
XI1 vdd gnd en enb CELL_cp_inv
XI2 vdd gnd preset prb CELL_cp_inv
XG1 vdd gnd enb preset run CELL_cp_nor2      ; run = en and not preset: pulses may reach vctrl
XI3 vdd gnd run runb CELL_cp_inv
XG2 vdd gnd enb prb pr CELL_cp_nor2          ; pr = en and preset
XI4 vdd gnd pr prn CELL_cp_inv
XI5 vdd gnd trim0 t0b CELL_cp_inv
XI6 vdd gnd trim1 t1b CELL_cp_inv
XI7 vdd gnd trim2 t2b CELL_cp_inv

* SWITCH GATES
* Each from one of up, upb, dn, dnb, so both sides of a pair switch together. In hold (run low)
* the dummy switches stay on and the sources keep running into the dummy node, so enabling the
* pump moves no bias line.
XG6 vdd gnd up run gpv CELL_cp_nand2 k=4     ; up to vctrl, low when up and run
XG7 vdd gnd upb runb gpd CELL_cp_nor2 k=4    ; up to dummy, low unless up and run
XG8 vdd gnd dnb runb gnv CELL_cp_nor2 k=4    ; vctrl to down, high when dn and run
XG9 vdd gnd dn run gnd_ CELL_cp_nand2 k=4    ; dummy to down, high unless dn and run

* BIAS
XPD icp_ref icp_ref vdd vdd sg13_lv_pmos w=80u l=0.7u ng=8    ; one source unit, 20 uA from the bias cell
XPA iamp_ref iamp_ref vdd vdd sg13_lv_pmos w=40u l=0.7u ng=4  ; half a unit at 10 uA: vba gives 20 uA tails
XPB1 vbt iamp_ref vdd vdd sg13_lv_pmos w=80u l=0.7u ng=8      ; 20 uA into the nmos tail diode
XNB1 vbt vbt gnd gnd sg13_lv_nmos w=10u l=1u ng=2

* SOURCES
* Base group always on, trim groups on with their bit. Up sources into xu, down sources from xd.
XUB xu icp_ref vdd vdd sg13_lv_pmos w=80u l=0.7u ng=8 m=6
XU0 vdd gnd icp_ref trim0 t0b xu CELL_cp_grpp mu=2
XU1 vdd gnd icp_ref trim1 t1b xu CELL_cp_grpp mu=2
XU2 vdd gnd icp_ref trim2 t2b xu CELL_cp_grpp mu=4
XDB xd vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=2 m=6
XD0 gnd vdd vbn trim0 t0b xd CELL_cp_grpn mu=2
XD1 gnd vdd vbn trim1 t1b xd CELL_cp_grpn mu=2
XD2 gnd vdd vbn trim2 t2b xd CELL_cp_grpn mu=4

* STEERING
* Ten unit switches in parallel, the replica's switch being one unit, so the replica sees the
* same drop at I0. The up unit is narrow because its drain junction on vctrl is the hold leakage.
XSPV vctrl gpv xu vdd sg13_lv_pmos w=0.6u l=0.13u m=10
XSPD dum gpd xu vdd sg13_lv_pmos w=0.6u l=0.13u m=10
XSNV vctrl gnv xd gnd sg13_lv_nmos w=0.8u l=0.13u m=10
XSND dum gnd_ xd gnd sg13_lv_nmos w=0.8u l=0.13u m=10

* REPLICA
* One up unit and one down unit with unit switches, always on; the amplifier moves vbn until nr
* sits at vctrl, so the down current equals the up current at the present vctrl.
XRP rpu icp_ref vdd vdd sg13_lv_pmos w=80u l=0.7u ng=8
XRSP nr gnd rpu vdd sg13_lv_pmos w=0.6u l=0.13u
XRSN nr vdd rnd gnd sg13_lv_nmos w=0.8u l=0.13u
XRN rnd vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=2
XAR vdd gnd nr vctrl vbn iamp_ref vbt CELL_cp_ota
* Miller compensation vbn to nr. The amplifier's mirror poles sit near 100 MHz, so the unity gain
* is kept well below them; the series rppd puts the capacitor's zero in the left half plane.
XRZ vbn nz1 gnd rppd w=0.5u l={(10k-70)/258*0.5u}    ; 10 kOhm
XCC nz1 nr cap_cmim w=36.5u l=36.5u                    ; 2 pF

* DUMMY
XAD vdd gnd inp dum dum iamp_ref vbt CELL_cp_ota    ; follows vctrl, or vset in preset
XCD dum gnd cap_cmim w=25.8u l=25.8u                ; 1 pF holds dum through unpaired pulses
* Input select. The vset path is two nmos in series whose middle is pulled to vdd when off.
XMA1 inp prn vctrl gnd sg13_lv_nmos w=0.5u l=0.13u
XMA2 inp pr vctrl vdd sg13_lv_pmos w=0.15u l=0.13u  ; minimum width: its junction sits on vctrl
XMB1 vset pr ms gnd sg13_lv_nmos w=0.5u l=0.13u
XMB2 ms pr inp gnd sg13_lv_nmos w=0.5u l=0.13u
XMB3 ms pr vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* Preset switch dum to vctrl, middle pulled to vdd when off. Narrow for hold leakage; the
* dummy amplifier's output current limits the preset slew anyway.
XPS1 dum pr mp gnd sg13_lv_nmos w=1.5u l=0.13u
XPS2 mp pr vctrl gnd sg13_lv_nmos w=1.5u l=0.13u
XPS3 mp pr vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* STANDBY
* With the bias off the down sources' drains float towards gnd, and the off down switch on vctrl
* would leak (doc/cp.md). The sense turns the hold pulls on then, and only then, because while the
* bias runs the sources keep steering into the dummy node.
XSB bon iamp_ref vdd vdd sg13_lv_pmos w=16u l=0.7u   ; about 4 uA while the bias runs
XSBN bon vdd gnd gnd sg13_lv_nmos w=0.15u l=20u      ; under 1.5 uA: a weak pull-down otherwise
XSI vdd gnd bon boff CELL_cp_inv
XHU xu boff gnd gnd sg13_lv_nmos w=1u l=0.13u        ; reverse Vgs on both off switches
XHD xd bon vdd vdd sg13_lv_pmos w=2u l=0.13u

* WIRES
Cw_vctrl vctrl gnd 20f ; estimated wire load, 100 um at 2 fF/10 um (to the filter)
Cw_xu xu gnd 10f ; estimated wire load, 50 um at 2 fF/10 um (source array)
Cw_xd xd gnd 10f ; estimated wire load, 50 um at 2 fF/10 um (source array)
Cw_dum dum gnd 10f ; estimated wire load, 50 um at 2 fF/10 um
Cw_vbn vbn gnd 10f ; estimated wire load, 50 um at 2 fF/10 um
Cw_icp_ref icp_ref gnd 10f ; estimated wire load, 50 um at 2 fF/10 um
Cw_iamp_ref iamp_ref gnd 10f ; estimated wire load, 50 um at 2 fF/10 um
.ends cp
