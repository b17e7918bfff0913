# logic: thirteen flops ran at the reference rate

**Seen.** In the RTL of dbc7a1e the watchdog's 11 flops ran on fb's rising edge and fbgate's
synchroniser on fb's falling edge, 13 flops at 250 MHz, although the logic is meant to run at a
quarter of the reference.

**Cause.** The watchdog counted fb because fbgate stopped fb_q between count windows, and fbgate
was moved by flops on fb so that the count gate passed only whole fb pulses.

**Fix.** fbgate now stays high between windows and falls only for one clk_q cycle before and one
after each window, so fb_q runs for the watchdog, which moved to fb_q (note logic-watchdog-rail.md).
fbgate is passed by one latch that is open while fb is low, because the count gate in the core is
a plain AND. Yosys maps the RTL of 77444f2 to 252 flops, one latch and the clock gate. No flop is
clocked by fb, and the latch is the only cell that fb toggles. A count gate in the core that
samples fbgate while fb is low would remove the latch too.
