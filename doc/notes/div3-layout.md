# div3 layout

Two failures of the drawn divide-by-3 (section "Layout" of its datasheet) and their fixes.

## Failure 1: the smallest MIM and a strap across a MIM plate

**Seen.** The first drawing of layout/div3.py failed DRC on rule MIM.f (least MIM area 1.3 µm²)
at the two MIMs on mb, drawn as the schematic gave them, 1.14 µm squares (1.2996 µm²). The same
drawing failed LVS with vcc and gnd shorted, and the extraction showed the pmos bulks, every load
resistor and the tails on one net.

**Cause.** The kit's least MIM side (1.14 µm) is too small for its least area. The short came from
a Metal5 strap, which joins a net's tracks in several channels, running over the Metal5 bottom plate
of a MIM in its row: the 2 µm vcc strap crossed the gnd plate of one of mb's MIMs.

**Fix.** The two MIMs are now 1.16 µm squares (1.3456 µm², about 0.04 fF more each), in
cells/div3.sp. Every MIM's outline is kept free of straps when the script places them.

## Failure 2: wiring five times the estimates

**Seen.** The drawing of commit a4f28c8 passed DRC and LVS with 627 fF of wiring
(div3.wiring_fF) against the 134 fF of wire loads that the schematic had carried. The extraction
gave qa 35.3 fF, mb 35.2 fF, or 49.9 fF, out 10.9 fF and inp/inn 28.1 fF a side, against estimates
of 8, 8, 4, 6 and 12 fF. On that extraction the duty bench at ss 125 °C gave σ 1.69% at div3
(45.38–55.53% at mean ± 3σ), against 0.68% on the schematic, and a clock of 532–570 mVppd at
div3's input (586–605 on the schematic).

**Cause.** Most of it was sidewall and fringe capacitance of long, closely spaced wires:

- every track was 0.3 µm wide at 0.5 µm from the next, and a pair's two sides, running side by
  side over the whole span, coupled 11–15 fF into each other;
- the OR's row put its tails between its pairs, so or_p and or_n spanned 103 µm of channel 3, and
  the followers sat far from the OR's straps;
- the clock reached channels 0, 1, 3 and 4, with an 85 µm pair of straps 0.5 µm apart;
- the tracks of a channel stood in a fixed order, so many stubs crossed most of a channel;
- qa_p alone reached the NOR, two rows up, and the extra track that balanced qa_n against it
  (58.5 µm) and the other trims added 5–8 fF to the lighter sides.

**Fix.** layout/div3.py now groups the OR's collectors in the middle of its row, puts the
followers under the OR's straps, takes the masters' clock bases up so that the clock uses
channels 1 and 4 only, and moves the NOR beside master B and the vref resistors beside slave B,
so both sides of QA use the same channels. Tracks and stubs are 0.2 µm wide, a pair's sides are
1.5 µm apart, a pair keeps 1.0 µm from its other neighbours and straps keep 2 µm from each
other. Local nets share tracks, and each channel's tracks are sorted so that the stubs of the
matched nets and the clock are short. Swapping a pair's sides in three channels evened their
neighbours, and the remaining trims are 2 to 11 µm.

**Result.** On commit 112b7c9 the wiring is 500.9 fF and DRC, LVS and the via fault pass. A side
now carries qa 22.1 fF, mb 22.0 fF, or 19.3 fF, out 6.0 fF and inp/inn 14.8 fF, every pair within
0.13 fF and QA within 0.23 fF of mb. div3_fmax rose from 9.75–15.0 GHz to 13.5–15.0 GHz. The duty
bench at ss 125 °C gives σ 0.65% at div3 (47.73–51.60% at mean ± 3σ), 1.29% at the pins, and a
clock of 577–602 mVppd. Both duty runs are in the datasheet's section "Duty at ss 125 °C on the
extraction". Row duty3 is still missed there, as it is on the schematic.

The or and inp/inn targets (20 and 15 fF a side) are met, and qa and mb (15 fF) are not. What is
left on qa and mb is mostly capacitance to the substrate and to the ground track of channel 2,
which only shorter wire would lower. Two further steps were tried on the extraction and not
kept:

- wider gaps between all tracks (1.0 and 1.5 µm instead of 0.5 µm) made the block 38 and 77 µm
  taller, and 1.5 µm gave more capacitance than 1.0 µm because the straps and stubs grew, so the
  wider gaps are kept around the pairs only;
- the NOR beside slave B and the vref resistors beside master B, as before (commit 7b47e6d),
  gave mb about 2 fF less, but qa_p alone then reaches channel 4, and qa_n needed 48.5 µm of
  extra track to match it.
