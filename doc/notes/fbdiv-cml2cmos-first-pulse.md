# fbdiv: cml2cmos misses q4's first pulse after reset at ss

**Seen.** In the divider bench at ss (125 °C), fb's first edge after rst falls comes 16 input
cycles later from 12 GHz on: 67.1 cycles at 12 GHz against 49.7 at 11 GHz (divider bench, ss,
fb from xt1's qb), and 49 against 31 in an earlier run with fb from xt1's q. A hand rerun of
that earlier run's 12 GHz deck with the stage outputs saved showed why. While rst is high, q4p
is high and c500 is high. After the release, q4's first low pulse lasts 8 input cycles (667 ps
at 12 GHz). cml2cmos, whose delay at ss is 0.70 to 0.78 ns from q4's crossings to c500's, only
dipped to 1.05 V and did not fall. It followed from q4's next rising edge on, so fb's first edge
came one c500 period (16 input cycles) later. From then on the chain divided by exactly 32.

**Cause.** The converter's comparator node x and its hv pmos mirrors sit at one extreme during
the long static reset, and at ss they need longer than a 667 ps pulse to swing.

**Effect and handling.** Only the start-up latency moves, and only well above the band (at
8 GHz the first pulse lasts 1 ns and passes at every corner). The divider bench counts from the
first fb edge 40 input cycles or more after the release, so such a late start is not counted as
a division error. cml2cmos is unchanged; a faster converter would remove the late start above
the band.
