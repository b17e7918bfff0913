# Charge pump

The pump steers two matched current sources (up: pmos units of 20 uA, down: nmos units) either
to vctrl or to a dummy node that a unity follower holds at vctrl. A replica branch, one unit of
each source with unit switches, sits at vctrl through a second amplifier that sets the down
sources' gate (vbn), so the down current equals the up current at the present vctrl.

| port | function |
|---|---|
| up upb dn dnb | the PFD's outputs, both polarities switching together |
| en | low: hold. Every path to vctrl opens and the sources keep running into the dummy node |
| preset | with en: the follower's input is vset and its output pulls vctrl towards it, slowly, and not from 0 V at tt and ff |
| icp_ref | the sources' bias, 20 uA sunk by the bias cell into one pmos unit (Icp = 10 units) |
| iamp_ref | both amplifiers' bias, 10 uA sunk by the bias cell; no switch touches this line |
| trim2..trim0 | Icp = 200 uA x (0.6 + 0.2 trim0 + 0.2 trim1 + 0.4 trim2) |

## Hold and standby

We keep the sources on in hold and steer them to the dummy node, so enabling the pump moves no bias
line (the first revision switched ten source gates to vdd in hold and kicked icp_ref on every
enable). The off switches on vctrl then see about 0 V across them. When the bias cell is off
(standby) the sources stop and their drains would float. A small sense on iamp_ref (a pmos mirror
against a long weak nmos) then pulls the up drains to gnd and the down drains to vdd, so both
off switches see a reverse gate-source voltage.

## Replica loop

The replica amplifier drives vbn (high impedance) and the replica's down unit is the second
stage. The amplifier's mirror poles sit near 100 MHz, so the Miller capacitor is 2 pF with 10 kOhm
in series. With 1 pF and 5 kOhm a 10 mV step of vctrl overshot by 26-43% at tt.

## Results

| figure | tt | ss | ff |
|---|---|---|---|
| charge a cycle at zero skew, ref and fb equal (en_charge_fc) | -3.42 fC | -4.04 fC | -2.37 fC |
| largest change of a cycle's charge after en (en_kick_fc) | 0.68 fC | 1.27 fC | 0.36 fC |
| vctrl's largest move in 200 ns after en (vctrl_move_mv) | 7.96 mV | 9.89 mV | 5.28 mV |
| replica overshoot, 10 mV step at 0.25 / 0.6 / 0.95 V | 0.03% at most | 0.11% at most | 8.2% at most |
| up / down current into vctrl at 0.6 V, nominal trim (icp_up_ua, icp_dn_ua) | 198.6 / 198.7 uA | 175.4 / 175.7 uA | 228.8 / 229.2 uA |
| the same over icp_ref (icp_units, row cp_current: 9.5-10.5) | 9.96-9.97 | 9.92-9.93 | 10.10-10.12 |

The table comes from `signoff sim signoff/fumarole.toml cp --corner C` at tt, ss and ff on
dbc7a1e (branch wt/records), whose cells are those of the CI rehearsal of 25a8658. Each run took
1.4-1.6 minutes of one core. The rehearsal's own cp runs printed the same en_kick_fc,
replica_overshoot_pct and icp_units to the digits that the README quotes. vctrl's move is the
filter's answer to the steady charge at zero skew (the pump and PFD's own offset, -3.4 fC a
cycle at tt), not a kick: the charge of the first cycle after en differs from the steady one by
0.7 fC at tt. The first revision put -31 fC on the first edge, decaying with about 40 ns.

Before the PFD's repair of design review L3 the same bench (at each corner on d3ec03d) read
-3.83 / -4.58 / -5.13 fC at zero skew, 0.67 / 1.25 / 0.67 fC after en and 8.9 / 11.2 / 11.6 mV
of vctrl's move at tt / ss / ff (doc/notes/pfd-gain.md has the tt step).

The up and down currents are read from an operating point with vctrl held at 0.6 V and the
sources switched fully onto it. With the trim groups wired 2-4-8 in place of 2-2-4 (the planted
fault, tests/faults/cp_trim_weights.patch) the cp bench reads 13.75-13.84 units at tt and the
cp_current row fails.

Hold leakage into vctrl at 125 C, vctrl 0.25-0.95 V, pump and window comparators on vctrl, the
bias cell on (hold) or off (standby), by a hand DC sweep at the ss and ff models:

| corner at 125 C | bias on | bias off |
|---|---|---|
| ss | 0.52 nA at most | 0.51 nA at most |
| ff | 0.83 nA at most | 0.91 nA at most |

The p+/nwell junction of the up switch's drain on vctrl is most of it (doc/notes/cp-hold-leakage.md).
Before the standby sense, the ff corner with the bias off leaked 9.7-19 nA through the off down
switch.
