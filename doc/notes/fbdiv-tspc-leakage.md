# fbdiv: tspc_div2 dynamic nodes at 125 °C

**Failure.** The plain nine-transistor TSPC (no keepers) divided at 62.5 MHz at ss, 125 °C, but
at ff with `.temp 125` (hand deck: header_ff.sp with the temperature overridden) q toggled on
every clock edge instead of every second one: the floating nodes leak across a half period of
8 ns.

**Fix.** Weak keepers (W/L = 0.15/0.5 µm): an inverter from q back to n3; a pmos on b gated by
n3 (b floats high only while n3 is low); an nmos pair gated by n3 and clk on b, and one gated by
b and clk on a (both on only while clk is high, so they never fight the precharge). Measured
after the fix: two cascaded cells divide correctly at 62.5 MHz at ss 125 °C and ff 125 °C, and at
1.5 GHz at tt and ss (decks ts_*.sp in the run folder; rst released on a known edge).
