# spur: vctrl pulled down before the first edge

**Seen.** The first locked deck of the spur bench (filter on vctrl, C1 and C2 started at the
lock voltage 0.4265 V, PFD enabled from t = 0) read vctrl 0.338 V at 2 ns and 0.317 V at 5 ns,
before the reference's first edge at 2.99 ns had any effect. It came back to 0.417 V by 40 ns as
C2 shared its charge with C1, and ended 14.7 mV below the start at 320 ns (`signoff sim
signoff/fumarole.toml spur --corner tt`, first form of the bench).

**Cause.** The operating point leaves the PFD's flops in whatever state the solver finds. Here
dn was asserted at t = 0, so the pump sank its full current into C2 (3.9 pF) until the first
reference edge reset both flops. With fb from an ideal clock there is no loop to pull vctrl
back, so the shift stays and the ripple needs longer to become periodic.

**Fix.** The locked decks hold the PFD's en low until 0.5 ns before fb's first edge (en low
clears both outputs), and the reference's first edge is placed with fb's first. Both pump
currents are then off until the first pair of edges arrives.
