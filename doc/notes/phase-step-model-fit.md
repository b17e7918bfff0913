# phase_step: the model side made from the model bench's fit

**Seen.** The first phase_step run at tt after the bench took the model bench's fit (`signoff sim
signoff/fumarole.toml phase_step --corner tt` on b9b2641) stopped in the fit's pfdcp runs with
"unknown subckt: cml2cmos" in pfdcp_fb.sp, about 8 minutes in.

**Cause.** The model bench's pump fit drives fb from the feedback chain's last stages
(cml2cmos and tspc_div2). The phase_step bench's cell list was the settle deck's, since its own
pump run had used the settle deck's fb driver, so signoff did not put those cells in its netlist.

**Fix.** The bench's cells are now the model bench's (b959cc6). The rerun read diff_pct 11.03% at
tt (doc/phase_step.md).

**Also seen.** The two sides lock 8.0 GHz in different bands at tt. The model bench's band search
picks code 7 (nearest at vset) and the settle deck code 6 (the vco bench's band), so the model's
lock voltage is 0.7315 V against 0.4268 V, and its pump scale there is 0.980 against the pfdcp
bench's 1.019. The comparison is left as it is, because the row is meant to check the model that
the bandwidth and relock rows use.
