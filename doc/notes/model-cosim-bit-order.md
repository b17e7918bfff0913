# model: the co-simulated logic stayed in reset

**Seen.** The first cold start of the model with the logic (model/ip.sp, 250 MHz, 1.2 µs, tt fit)
never released the dividers. `eprint` of the logic's outputs showed en_bias high from 5 ps, divrst
low and b3 low, where the reset state of the logic has en_bias low until rst_n's release, divrst
high and band code 8 (b3 high).

**Cause.** d_cosim with Icarus (simulation="ivlng") connects a vector port's most significant bit
to the first node of the instance's list. The wrapper had put the first node on bit 0, so both
vectors were reversed: rst_n went to hi (always low, so the logic stayed in reset), and the outputs
reached the core in reverse (divrst drove en_bias).

**Fix.** model/logic_cosim.sv concatenates each vector in the deck's order, most significant bit
first. The rerun released the dividers 1.094 µs after rst_n on a ref edge, searched codes 8, 4,
6, 7, 6, 7 and locked on code 7 at 250 MHz.
