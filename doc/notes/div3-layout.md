# div3 layout: the smallest MIM and a strap across a MIM plate

**Seen.** The first drawing of layout/div3.py failed DRC on rule MIM.f (least MIM area 1.3 µm²)
at the two MIMs on mb, drawn as the schematic gave them, 1.14 µm squares (1.2996 µm²). The same
drawing failed LVS with vcc and gnd shorted, and the extraction showed the pmos bulks, every load
resistor and the tails on one net.

**Cause.** The kit's least MIM side (1.14 µm) is too small for its least area. The short came from
a Metal5 strap, which joins a net's tracks in several channels, running over the Metal5 bottom plate
of a MIM in its row: the 2 µm vcc strap crossed the gnd plate of one of mb's MIMs.

**Fix.** The two MIMs are now 1.16 µm squares (1.3456 µm², about 0.04 fF more each), in
cells/div3.sp. Every MIM's outline is kept free of straps when the script places them.
