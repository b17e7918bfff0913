# loop: the closed loop rests 4.7 ps from the offset the pfdcp deck gives

**Seen.** In the CI rehearsal of 25a8658 (loop bench, tt) the offset deck gave -0.72 ps at the
lock voltage, the closed run started there (the stated start missed it by 0.012 ps), and the loop
came to rest at +4.04 ps. Its drift towards that point over the last 0.5 us reads as 9.07 ppm of
lock_freq against the limit of 10, where the same bench read 5.54 ppm before the PFD's repair
(design review L3) and the count gate.

**Cause.** Not found. The offset deck drives fb through the feedback chain's last stages from an
ideal CML clock, while in the loop fb comes from the oscillator through the whole chain; the
repaired PFD's lower gain near zero error makes the rest point more sensitive to any difference
in fb's edge between the two.

**Fix.** None yet. Starting the closed run at the loop's own rest point would need the bench's
start check to take that point, not the offset deck's, or the closed run would be repeated.
