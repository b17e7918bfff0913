# vco: buffer swing below 400 mVppd at ss, 125 C with an 8-unit tail

**Seen.** With a tail of 8 CML units (4.1 mA) the buffer gave 474-743 mVppd at tt (code 15 to
code 0, benches/vco.py, stand-in loads) and at ss, 125 C (benches/vco.py, stand-in loads,
replica vbn_cml) 473 mVppd already at code 2, about 0.72 of tt, which puts code 15 near
340 mVppd.

**Cause.** The tank swing follows Rp = w^2 L^2 / R of the series-R coil (Q proportional to f) and
the bank's switch losses, so code 15 (7.4 GHz) swings 0.65x code 0 (8.8 GHz). At ss, 125 C the
kit's slower, hotter HBTs and the wcs resistors lower the tail current and the switching, and the
MIM caps move the whole plan down in frequency (less Rp).

**Fix.** Tail of 10 units (5.1 mA, the budget's 5 mA) and the base coupling capacitor from 4.8u to
5u (about +4% at the buffer). Measured after the fix (benches/vco.py, real divider loads, the bias
cell's vbn_cml): 704-1035 mVppd at tt, 456-762 at ss 125 C, 925-1142 at ff -40 C. The price is
the top of the range: above the 800 mVppd that interfaces.md names as the CML inputs' upper end
at tt's lower codes and at ff, -40 C. Open: a swing that does not follow the coil's f^2 (for
instance a tail that steps with b3), not tried.
Earlier: a base divider of k ~ 0.6 (cap_cmim 8u, then 6.5u) gave 945-1270 mVppd at tt, above
that upper end; 4.8u-5u brings it to about 0.42 of the tank.
