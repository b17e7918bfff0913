# Bias

The bias cell (cells/bias.sp) makes every current and level of the IP from one reference. A beta
multiplier on vdd starts an HBT core on vcc, a current-mode Vbe/ΔVbe reference, and copies of the
core's branch current feed the pump's reference current, the amplifiers' bias, the replicas that set
the CML tails' base voltages, and the ladder of vset, vlo and vhi. Every ratio is rppd w=2u to
rppd w=2u, so Icp·R_filter, the ladder and the replica's reference drop depend neither on the sheet
resistance nor on the temperature.

## Ports

| port | level | function |
|---|---|---|
| vdd, vcc, gnd | 1.2 V, 2.5 V, 0 V | supplies |
| en | CMOS 1.2 V, active high | low is standby: every branch off, vbn_cml, vset, vlo and vhi at 0 V, icp_ref and iamp_ref sink nothing |
| icp_ref | current sink | Vref/R = 20 µA at tt, with R of rppd w=2u (the loop filter's width). It works from 0.45 V up, and the pump's diode-connected pmos holds it near vdd − 0.5 V |
| iamp_ref | current sink | 10 µA, half of icp_ref from the same mirror |
| vbn_cml | bias voltage | base of the unit CML tails, set so that the replica's unit load drops 300 mV (I_ref·Rx, a resistor ratio times the reference). An npn emitter follower drives it, and 1 pF decouples it |
| vset, vlo, vhi | voltages | 0.60, 0.29 and 0.91 V from a ladder fed by the reference current, for gate loads only |
| vbn_div | bias voltage | base of the eighth-unit slices of cml_div2 #2 to #4, set so that the slice's replica load drops 300 mV. Same follower and decoupling as vbn_cml |
| vbn_div6 | bias voltage | base of the ninth-unit slices of cml_div2 #5 (/6), set the same way |
| itap | current source | 2.5 times the reference current (XPt, 100 µm / 2 µm hv pmos off pg), 45 µA at tt, 27 °C, into the oscillator's tap ladder. Its top tap sits about 1.7 V, so XPt's Vds stays within 0.1 V of XPb's |

## Design

- **Beta multiplier.** Lv MOS and rppd on vdd give about 4.5 µA, I = 2/(K·R²)·(1 − 1/√K)² with
  K = 4. It has its own start-up, and its only job is to start the HBT core through a pull-up
  current into the core's start-up sense node sy.
- **HBT core.** Q1 (Nx=1) and Q2 (Nx=8) with R1 carry the PTAT part, and Ra and Rb across each side
  carry Vbe/Ra. The matched hv nmos pair Na and Nb holds na equal to nb2, with no op-amp. The
  branch current is I = (Vbe + (Ra/R1)·ΔVbe)/Ra = Veff/Ra, and R1 is fitted so that Veff is flat
  in temperature. Nb is 1.4 times Na so that the loop gain exceeds one at low current and the core
  has no lazy low-current state. The 40% is part of the PTAT term that R1 was fitted with.
- **Output legs.** Hv pmos legs on vcc copy I into a cascoded nmos mirror (icp_ref, iamp_ref, the
  replica's reference drop across Rx, the OTA's tail and the follower's pull-down) and, at half
  the current, into the ladder.
- **Replica.** One unit tail (npn13G2 Nx=1 with an emitter rppd w=1u l=0.5u) and one unit load
  (rppd w=1u l=2u) hang from vdd, so the tail's Vce of about 0.8 V is that of a tail inside a CML
  stage. An hv nmos OTA, whose inputs pmos followers lift by 0.9 V, compares the load's drop with
  I·Rx and drives vbn_cml through an npn follower. The follower sources the tails' base current,
  about 0.65 µA a tail.
- **Scaled replicas.** Two more loops of the same design hold vbn_div and vbn_div6. Each has
  one slice (npn13G2 Nx=1 with rppd w=1u l=6u for an eighth of a unit, l=7u for a ninth) under
  its own load on vdd (rppd w=1u l=18u, 4.72 kΩ, and l=20u, 5.24 kΩ), its own level shifter and
  OTA, and shares the reference side ls2 with the unit's loop. A slice's emitter drops about
  0.1 V, as the unit's does. The divider stages take whole slices at the replica's current
  density, so the replica's base voltage gives each of them its share exactly. Each loop costs
  50 µA from vcc and its slice current (64 or 57 µA) from vdd, 0.20 mW at tt. In standby the
  follower's base, the level shifter and the output go to gnd, as in the unit's loop.

The four low-current HBTs (Q1, Q2 and the follower's two) run without the kit's self-heating term,
which stopped whole-loop transients at the dividers' release (doc/notes/bias-selfheat.md). They
warm by under 0.5 K.

## Measured figures

The figures below come from hand decks in the bias run folder, not from signoff. They were
written down with the first cut of the cell (commit db1a565). Since then the four HBTs above lost
their self-heating term, and a rerun of these decks on the present cell is not recorded.

- tb_tt.sp, tb_ss.sp and tb_ff.sp sweep the temperature from −40 to 125 °C in DC, with the pump's
  diode-connected pmos on icp_ref and iamp_ref, 40 unit tails on vbn_cml (collectors at 1.0 V) and
  the filter's rppd w=2u (6.4 kΩ nominal).
- tr_*.sp start the cell from en with a 0.2 ns maximum step.
- tb_check.sp checks compliance, supply and a load step at tt.

| figure | value |
|---|---|
| 10·Icp·R_filter | 1.279 V at tt 27 °C. Over −40 to 125 °C, 1.278–1.284 V at tt, 1.259–1.267 V at ss, 1.297–1.304 V at ff |
| icp_ref, iamp_ref at tt 27 °C | 19.92 µA, 9.55 µA |
| icp_ref against its value at 0.7 V | −0.3% at 0.5 V, −1.5% at 0.4 V |
| vset / vlo / vhi | 0.598 / 0.289 / 0.907 V at tt 27 °C, 0.594 / 0.287 / 0.901 V at ss 125 °C, 0.606 / 0.293 / 0.919 V at ff −40 °C. Ss at −40 °C, not a named corner, gives vhi 0.894 V |
| replica drop and unit swing | 0.300 V and 0.301 V at tt 27 °C, 0.291–0.310 V over every corner and temperature |
| vbn_cml | 0.948 V at tt 27 °C, 0.859–1.005 V over the corners |
| settling to 1% after en rises | 130 ns at worst (tt 125 °C) |
| vbn_cml's dip for a 13 µA step of base load | 7.6 mV |
| standby (en low) | 0.23 µW at ff 125 °C, 0.09 µW at tt 125 °C |
| power at tt 27 °C | 1.06 mW. vdd 0.55 mA, of which 0.52 mA in the replica unit, and vcc 0.16 mA |

The scaled replicas were checked on branch wt/chain at 0838d8b. The divider bench's operating
point of the cell with the chain in reset on it gives the levels below. The cell alone (a hand
operating point on the corner files of those runs, icp_ref and iamp_ref tied to vdd) gives the
supply and standby figures.

| figure | value |
|---|---|
| vbn_div / vbn_div6 | 0.881 / 0.882 V at tt 27 °C, 0.782 / 0.783 V at ss 125 °C, 0.946 / 0.948 V at ff −40 °C |
| slice current (tail of xd4 in the chain) | 64.2 µA at tt, 57.3 µA at ss, 72.8 µA at ff |
| power at tt 27 °C, en high | 1.40 mW: vdd 0.669 mA and vcc 0.238 mA, against 0.548 and 0.133 mA without the two loops |
| standby (en low), ff 125 °C | 0.24 µW (vdd 173 nA, vcc 8.1 nA), against 0.23 µW without the two loops. vbn_cml, vbn_div and vbn_div6 sit at 0.1 µV |

The design failures met on the way are in doc/notes/bias-*.md.
