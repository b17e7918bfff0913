# fbdiv: cml_div2 reset and the operating point

**Failure.** The first reset branch of `cml_div2` was a bare lv nmos (gate at vbn_cml) under the
reset npn. It sank 0.37 mA at ss (less than a tail: the master was not forced) and 1.9–2.8 mA at
tt and ff, which drove the forced collector 1.1 V down; the chain deck (`top/fbdiv.sp`, tt,
8 GHz) then stopped at the transient's first time point (trouble in xd1.xqhm1, the temperature
node reported NaN). With an rppd of l=1u in series (0.69–0.97 mA) the operating point failed at
ss with rst high.

**Fix.** xqr's emitter goes through rppd w=1u l=0.5u to the nmos switch, and xqr's base through a
0.5 kΩ rppd: 0.86 mA ss, 1.11 mA tt, 1.35 mA ff (measured with a DC deck of the branch alone,
vbn_cml at each corner's value). The operating point of the whole chain with rst high then
converged at ss, tt and ff (perturbed vbn_cml, 7 runs).

**Still seen.** The chain deck at tt (8 GHz) still stopped at the transient's first time point
(trouble in xd1.xqdm1) in two set-ups: rst high at t = 0 with `.options noopiter`, and rst low at
t = 0 without it. It started with both: rst low at t = 0, raised to vdd by 50 ps, and
`.options noopiter`. Every chain run reported here (tt, ss, ff) uses both. A deck that includes
`top/fbdiv.sp` should do the same; the cause inside the npn13G2 model (its self-heating node) was
not traced further.
