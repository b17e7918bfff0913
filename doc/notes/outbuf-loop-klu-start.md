# Loop deck: the first time point fails under KLU once the /6 divider is gated

**Seen.** Run 1 of the loop bench as benches/loop.py writes it (tt, /3 selected, `.options klu`
from benches/loop.sp), cut to 1 ns, with the output path gated: "Timestep too
small; initial timepoint: trouble with xip.xbias.xq1". Hand decks of benches/loop.sp's circuit,
run for 1.5 ns at tt with KLU, start on the output path before the gating, and with the gating but
cml_div2 #5 put back on vbn_cml. Without KLU (loop.sp's options line less `klu`) the
gated deck starts cleanly, with vbn3 at 0.949 V (div3 on) and vbn6 at 0 V (/6 off).

**Cause.** The operating point under KLU pivots badly on the whole IP (design review L10), and
which start fails moves with the netlist. The gated divider adds nodes that hang on their static
inputs with only leakage through them (its clock pairs' emitters and its followers), the kind of
node that doc/notes/div3-dcop.md found hard to solve. The default solver reaches the operating
point without a warning.

**Fix.** Not made here: the loop deck must find its operating point without KLU, as design review
L10 and the project's deck rules ask, and may keep KLU for the transient. Until then the row
`outbuf-loop-start` stands in signoff/pending.
