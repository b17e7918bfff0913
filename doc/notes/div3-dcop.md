# div3 (and off CML cells): DC operating point fails when en is low and the clock is static

Run: ngspice DC `op` at tt on cells/div3.sp with en low and a static clock of inp = vcc − 0.95 V,
inn = vcc − 1.05 V (hand deck). Result: "The temperature limiting function received NaN", gmin and
source stepping fail, "Transient op failed". With a 20 mV difference it also fails; with inp = inn
it converges; with en high it converges; at ss and ff the same deck converged. outbuf with en low
converged alone but not together with an enabled div3 in one deck at tt.

Cause: the npn13G2 self-heating network (selft=1). With every tail off, the clock pairs' emitters
hang on the higher clock input with only leakage through them, and the thermal node's power turns
to NaN during the iterations. Evidence: the same deck with selft=0 on every npn13G2 (test only,
not in the cell) converges; so does `.option gmin=1e-10` in the deck; `.option rshunt=1e12` does not.

Fix: not made in the cell yet. For decks that hold div3 off with a static clock (standby), the
integrator can add `.option gmin=1e-10`, or start from a clock that is not static. A cell fix would
give the pair emitters a defined path when en is low without loading the clock source; not tried.
