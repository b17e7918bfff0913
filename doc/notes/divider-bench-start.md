# Divider bench: the chain's operating point at ff

**Failure.** The divider bench's first transient at ff (−40 °C, 8 GHz) stopped before its first
time point. Dynamic and true gmin stepping, source stepping and the transient operating point
all failed, with NaN at every node of the chain and the kit's warning that the temperature
limiting function received NaN (the npn13G2 self-heating nodes). That deck holds vbn_cml with a
fixed source. The bench's own operating point of the bias cell, with the same chain in reset on
its vbn_cml, had converged at ff a moment before.

**Fix.** The bias deck prints every node voltage of the chain, and each transient deck starts
its operating point from them with `.nodeset`. The circuit in the transient decks is the same
except for the source on vbn_cml, which holds the bias deck's own value. The 8 GHz point at ff
then started and divided by 32 (hand run of the bench). The operating point is found without
KLU, as design review L10 asks.
