# bias: icp_ref mirror error and the replica OTA's output range

**Seen 1.** With source-degenerated lv nmos mirrors (no cascode) icp_ref was 3.5% below the replica's
reference leg at tt (`tb_op.sp`): the pump's diode put icp_ref at 0.5 V while the mirror input sat at
0.6 V and the Rx leg at 0.9 V, and the lv nmos at L = 2 um still moves about 10%/V with Vds.
**Fix 1.** Cascoded mirror (Ndc, Nicpc, Nampc, Nxc) with its gate bias from the mirror's own current
(vcn = ni + 0.25 V). icp_ref now moves 0.3% from 0.5 to 1.2 V and 1.5% at 0.4 V (`tb_check.sp`). The hv
pmos legs got a stacked diode (Pic, Plc) so their Vds equals that of the core's diode Pb.

**Seen 2.** The first replica OTA (hv pmos pair, mirror load, output = vbn_cml) had an offset of -4 to
-14 mV over temperature and could source only its tail current, while 40 unit tails draw about 26 uA of
base current (npn13G2 beta about 730 at Vce 0.8 V, measured in `char2.sp`).
**Fix 2.** Inputs lifted 0.9 V by matched pmos followers, an hv nmos OTA on vcc, and an npn emitter
follower (collector one Vbe below vcc, so Vce stays near 0.8 V, below BVceo) drives vbn_cml. Offset is
now within 3 mV; a 13 uA base-load step moves vbn_cml by 7.6 mV and it recovers in about 15 ns with
1 pF compensation (0.5 pF gave 50% overshoot).
