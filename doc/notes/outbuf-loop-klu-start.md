# Loop deck: the first time point fails under KLU once the /6 divider is gated

**Seen.** Run 1 of the loop bench as benches/loop.py wrote it (tt, /3 selected, `.options klu`
in benches/loop.sp), cut to 1 ns, with the output path gated and the pump and PFD before their
repair (design review L1–L4): "Timestep too small; initial timepoint: trouble with
xip.xbias.xq1". Hand decks of the same circuit, run for 1.5 ns at tt with KLU, start on the
output path before the gating, and with the gating but cml_div2 #5 put back on vbn_cml. Without
KLU the gated deck starts cleanly, with vbn3 at 0.949 V (div3 on) and vbn6 at 0 V (/6 off).

**Cause.** The operating point under KLU pivots badly on the whole IP (design review L10), and
which start fails moves with the netlist. The gated divider adds nodes that hang on their static
inputs with only leakage through them (its clock pairs' emitters and its followers), the kind of
node that doc/notes/div3-dcop.md found hard to solve. The default solver reaches the operating
point without a warning.

**Fix.** No change to the output path. The loop bench now runs a deck again without KLU when
its start fails (benches/pfdcp.py, ngspice_start), which catches this start, and with the pump
and PFD of design review L1–L4 in place the same 1 ns cut of run 1 at tt starts under KLU as it
is (451 time points, hand deck). A start without KLU costs about three times the run, so the loop
bench's time should be watched for such retries.
