.subckt retime vdd gnd ref d q

* CLOCK
XC1n ckb ref gnd gnd sg13_lv_nmos w=1.5u l=0.13u       ; the only clock inverter; strong fall for T3p
XC1p ckb ref vdd vdd sg13_lv_pmos w=2u l=0.13u

* MASTER
XT1n d ckb ma gnd sg13_lv_nmos w=0.5u l=0.13u          ; input pass gate, open while ref is low
XT1p d ref ma vdd sg13_lv_pmos w=0.5u l=0.13u
XI1n mb ma gnd gnd sg13_lv_nmos w=1.5u l=0.13u         ; drives the slave through T3: sized for clock-to-q
XI1p mb ma vdd vdd sg13_lv_pmos w=3u l=0.13u
XI2n mc mb gnd gnd sg13_lv_nmos w=0.3u l=0.13u         ; weak keeper inverter
XI2p mc mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XT2n mc ref ma gnd sg13_lv_nmos w=0.3u l=0.13u         ; keeper pass gate, closed while ref is high
XT2p mc ckb ma vdd sg13_lv_pmos w=0.3u l=0.13u

* SLAVE
XT3n mb ref sa gnd sg13_lv_nmos w=2u l=0.13u           ; open while ref is high; ref drives it directly, no clock-buffer delay
XT3p mb ckb sa vdd sg13_lv_pmos w=3u l=0.13u
XI3n sb sa gnd gnd sg13_lv_nmos w=0.3u l=0.13u         ; weak keeper pair (small load on sa)
XI3p sb sa vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XI4n sc sb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XI4p sc sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XT4n sc ckb sa gnd sg13_lv_nmos w=0.3u l=0.13u         ; keeper pass gate, closed while ref is low
XT4p sc ref sa vdd sg13_lv_pmos w=0.3u l=0.13u

* OUTPUT
XI5n q sa gnd gnd sg13_lv_nmos w=3.5u l=0.13u          ; strong pull-down: the release edge (q falling) is the one that matters
XI5p q sa vdd vdd sg13_lv_pmos w=3u l=0.13u            ; q rising (rst asserted) is less critical

* ESTIMATED WIRE LOADS
Cw_q q gnd 20f ; estimated wire load, 100 um at 2 fF/10 um
Cw_ckb ckb gnd 4f ; estimated wire load, 20 um at 2 fF/10 um
.ends retime
