# logic: fbgate unknown from reset until fb first fell

**Seen.** The reset test's core model drove fb low while its dividers were in reset, so fbgate's
latch, open while fb is low, took its level in reset and the reset test passed. In the transistor
core fb is the fb stage's qb (xt1, tspc_div2 in top/fbdiv.sp), which a stage in reset holds high.
With the core model holding fb high in reset, and fb falling half a period before its first rise
after the release, the logic bench on the RTL of 8f55aaf (rtl/ of that commit, tb/ of this change,
`python3 benches/logic.py`) gave 6 failed checks, all in the reset test: fbgate unknown with
rst_n asserted, at its release and 0.1 µs later. It became known at 390.75 ns, when fb first fell,
0.75 ns after the dividers' release and 180.75 ns after rst_n's. The self-checking bench gave 0
failed checks, with every printed figure as before the model's change.

**Cause.** `always_latch if (!fb) fbgate = gate_open;` has no reset. With fb high from rst_n until
the dividers' release, the latch is closed all that time, and a latch built from it powers up at
either level. The loop is not harmed, since the fb/4 stages behind the gate are in reset then.

**Fix.** The latch is set while rst_sync_n is low, so fbgate is high in reset and holds that level
until fb first falls after the release; out of reset it still moves only while fb is low. The
self-checking bench's whole-run case now counts fbgate's moves out of reset with fb high: 0 of
1,982 with the fix. On a scratch copy whose latch was replaced by a wire, it counted 929 of 2,062,
and nine other cases failed (not kept in the tree). Yosys (`read_slang rtl/*.sv; synth -top
fumarole_logic`) still gives 252 flops, one latch (enable fb low or rst_sync_n low) and one
sg13g2_lgcp_1; Verilator's lint finds nothing. One attempt.

The model's IP level (model/ip.sp) holds fb low while the chain is stopped, so its fbgate was
already high in reset (the latch open, gate_open reset high) and the co-simulated cold starts see
the same fbgate with either RTL; the model bench was not run for this change alone.
