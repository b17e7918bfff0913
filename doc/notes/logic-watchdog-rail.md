# logic: the reference watchdog let DN rail vctrl, and a spoilt window stepped a right band

**Seen.** Logic bench with the RTL of dbc7a1e. With the reference stopped for 1 µs the pump was
held 140 ns after the last reference edge. Gaps of 60 and 100 ns, shorter than the watchdog's
32 fb cycles, were not held at all: vctrl fell by 0.174 and 0.294 V, and after the 100 ns gap
the window that held it read beyond the loss tolerance, so the band stepped from 6 to 7 and the
loop relocked on the wrong side of the band. Four fb pulses left out while locked stepped the
band in the same way.

**Cause.** The watchdog counted 32 fb cycles (129–136 ns) while DN, about 200 µA into 66 pF,
moved vctrl by 3 mV/ns. The loss rule stepped the band against the count's sign, although one
spoilt window says nothing about the band while vctrl is inside the window.

**Fix.**
- The watchdog runs on fb_q. Two flops are cleared by clk_q's levels, one while clk_q is high and
  one while it is low, and the one that clk_q's last level leaves free is set by the next fb_q edge
  and seen at the edge after. The pump is held 2 to 3 fb_q cycles after clk_q's last edge.
- A loss of lock with vwin inside re-acquires on the same band. The band steps only when vwin
  reads outside or an acquisition fails.

On branch wt/logic at 77444f2 the pump was held 21 ns after the last edge of the 1 µs outage,
19.5 and 12.1 ns after the 60 and 100 ns gaps, vctrl moved 0.060 and 0.036 V, and every case
relocked on band 6.

**Left open.** fb_q is frozen for one clk_q cycle before and after each window while the count
is read. A reference that stops in such a cycle stops clk_q with the gate closed, so fb_q does not
run and the watchdog cannot fire. A missing-edge hold in the PFD would cover it, and it is not
built.
