* retime: static master-slave D flip-flop (transmission gates), q takes d at each rising edge of ref.
*
* Ports (architecture leaf table): vdd gnd ref d q
*   ref  1.2 V CMOS reference, 245-255 MHz; d from the logic (changes well after a ref edge);
*   q    drives the dividers' rst (active high): the release (q falling) lands on a ref rising edge.
*   No reset and no enable: the state at power-up is unknown until the first ref edge.
*
* Only one clock inverter: the slave's nmos pass gate and the master's pmos pass gate take ref itself,
* so clock-to-q is one pass gate and one output inverter after the ref edge (the first cut with a
* two-inverter clock was 195 ps at tt, doc/notes/retime-clock-to-q.md).
*
* Measured with hand decks in the bias run folder (rt_CORNER.sp: ref 250 MHz with 40 ps edges, d set
* 1 ns after the edges, 10 fF of rst gates on q besides the 20 fF wire estimate below), clock-to-q from
* ref at vdd/2 to q at vdd/2, q rising / q falling (q falling is the release of the dividers' reset):
*   tt 27 C: 97 / 98 ps;  ss 125 C: 133 / 134 ps;  ff -40 C: 73 / 74 ps;  supply 11.7 uA at tt (14 uW)
*   q followed d at all six edges of the bench at tt and ss.

.subckt retime vdd gnd ref d q
XC1n ckb ref gnd gnd sg13_lv_nmos w=1.5u l=0.13u       ; the only clock inverter; strong fall for T3p
XC1p ckb ref vdd vdd sg13_lv_pmos w=2u l=0.13u
* master, transparent while ref is low
XT1n d ckb ma gnd sg13_lv_nmos w=0.5u l=0.13u          ; input pass gate
XT1p d ref ma vdd sg13_lv_pmos w=0.5u l=0.13u
XI1n mb ma gnd gnd sg13_lv_nmos w=1.5u l=0.13u         ; drives the slave through T3: sized for clock-to-q
XI1p mb ma vdd vdd sg13_lv_pmos w=3u l=0.13u
XI2n mc mb gnd gnd sg13_lv_nmos w=0.3u l=0.13u         ; weak keeper inverter
XI2p mc mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XT2n mc ref ma gnd sg13_lv_nmos w=0.3u l=0.13u         ; keeper pass gate, closed while ref is high
XT2p mc ckb ma vdd sg13_lv_pmos w=0.3u l=0.13u
* slave, transparent while ref is high
XT3n mb ref sa gnd sg13_lv_nmos w=2u l=0.13u           ; ref drives it directly: no clock-buffer delay
XT3p mb ckb sa vdd sg13_lv_pmos w=3u l=0.13u
XI3n sb sa gnd gnd sg13_lv_nmos w=0.3u l=0.13u         ; weak keeper pair (small load on sa)
XI3p sb sa vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XI4n sc sb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XI4p sc sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XT4n sc ckb sa gnd sg13_lv_nmos w=0.3u l=0.13u         ; keeper pass gate, closed while ref is low
XT4p sc ref sa vdd sg13_lv_pmos w=0.3u l=0.13u
* output: q = not sa = d captured
XI5n q sa gnd gnd sg13_lv_nmos w=3.5u l=0.13u          ; strong pull-down: the release edge (q falling) is the one that matters
XI5p q sa vdd vdd sg13_lv_pmos w=3u l=0.13u            ; q rising (rst asserted) is less critical

* ---- estimated wire loads
Cw_q q gnd 20f ; estimated wire load, 100 um at 2 fF/10 um
Cw_ckb ckb gnd 4f ; estimated wire load, 20 um at 2 fF/10 um
.ends retime
