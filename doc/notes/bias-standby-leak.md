# bias: 35 uA from vcc in standby

**Seen.** Operating point with en low (`tb_stby.sp`, tt 27 C): 35 uA from vcc, 87 uW, against a 20 uW target.

**Cause.** In standby the level-shifter outputs ls1/ls2 floated to 1.2 V, so the hv nmos pair of the
replica OTA stayed on, while the standby pull-down on the OTA output (oo) held that node at 0.3 V: the
current ran vcc -> M3 -> M1 -> tail -> M2 (backwards) -> oo -> pull-down, and M4 mirrored it.

**Fix.** Two hv nmos pull-downs (gate enb) on ls1 and ls2 turn the pair off. Standby is now 2.5 nW at
tt 27 C, 34 nW at ss 125 C and 0.23 uW at ff 125 C (`tr_*.sp`, operating point before en rises).
