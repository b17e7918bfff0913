# outbuf: feedthrough of unselected inputs (open)

Hand bench: cells/outbuf.sp with all three inputs driven at once by ideal 600 mVppd differential
sines at vcc − 1.0 V (4.08, 2.72 and 1.36 GHz), one input selected, 150 fF per side, vbn_cml ideal
(tt 0.94 V, ss 0.8606 V, ff 0.9914 V). Tones of the unselected inputs in the differential output,
from an FFT over whole cycles:

| selected | corner | other tones |
|---|---|---|
| /2 (4.08) | tt / ss / ff | 2.72 GHz −45.6 / −41.2 / −49.5 dBc; 1.36 GHz −50.4 / −45.7 / −54.5 dBc |
| /3 (2.72) | tt / ss / ff | 4.08 GHz −45.2 / −41.4 / −48.7 dBc; 1.36 GHz −43.5 / −39.9 / −47.1 dBc |

(With /6 selected, 4.08 and 2.72 GHz are the output's own harmonics, so the FFT cannot separate
feedthrough there.)

Cause: an unselected pair has no tail current, but its inputs still couple to the shared select
loads through each device's base-collector capacitance. In use, the /2 path (cml_div2 #1) always
runs, because it feeds the loop, so with /3 selected its 4.08 GHz tone is there at about −41 dBc at
ss. No row limits this; it is a deterministic timing error on the ADC clock. Fix not made yet:
cross-coupled neutralising devices on each input pair, or a series cascode per path.
