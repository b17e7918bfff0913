# fbdiv: cml2cmos fold and duty

**Failure 1.** With the hv pmos diodes at W/L = 4/0.5 µm and a 175 µA tail, the npn pair's
collectors sat at 0.71 V (DC deck, tt): the hv pmos needed 1.8 V of |Vgs|, so the pair was
saturated with its bases at 1.5 V.
**Fix.** hv pmos 16/0.5 µm and a 60–75 µA tail (bias rppd l=48 µm, mirror ×3): collectors at
1.37 V (ss), 1.47 V (tt), 1.61 V (ff).

**Failure 2.** Duty at out was 47.7 % (tt), 46.7 % (ss), 48.4 % (ff) from a 500 MHz square CML
input: branch p reaches x through one mirror more than branch n, so x rises late.
**Fix.** The pmos that pulls x up is 1.25× its diode: 51.4 % (tt), 52.1 % (ss), 51.2 % (ff) in
the same deck, and 51.4–52.9 % in the whole chain at 8 and 9 GHz.
