Filter noise deck without an operating point
============================================

The model bench's noise run of the loop filter alone holds the preset switches open, so vctrl and the
filter's mid node are tied to the rest only by the switches' leakage and a 1e15 Ω drive resistor. At
ff_cold, with the preset at 0.2384 V, ngspice found no operating point (gmin and source stepping failed,
"timestep too small ... trouble with node vdd"), and the model bench stopped (CI check run of commit
c9ab8f7, 2026-12-23). With the preset at 0.2347 V it had converged (CI check run of 1e815ea). The same
deck with the former bias block also failed at 0.2384 V, so the fault lies in the deck, not in the bias.

Fix: the deck sets .nodeset for vctrl and mid at the preset voltage, which the leakage balance lies next
to. The failed deck then ran to its noise result (hand run of the deck, 2026-12-23).
