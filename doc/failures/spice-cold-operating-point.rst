Operating points lost at -40 °C
===============================

At -40 °C some operating points did not converge: the bias block's preset deck at the ss, -40 °C,
0.665 V crossing (lock bench, `--corner ss_hot --at temp=-40`, 2026-12-21), and the first settling deck
at ff_cold, which therefore starts from given voltages. Dynamic and true gmin stepping, source stepping
and the transient operating point all failed.

On copies of the ff_cold settling deck (2026-12-21), run for 2 ps so that only the operating point
counts: with everything else as at ff_cold the deck converged at 25 °C, and at -40 °C it failed with
the typical model cards, or at 0.7 V, or with the nominal passives, so the temperature decides it.
With the detector's drivers replaced by sources, ngspice named the inner node of the detector flop's
pull-up stack (xpfd.xfup.m1), which only off devices touch while the flop is reset. The kit's devices,
loaded through OSDI, add no gmin of their own, so such a node is held only by their leakage, which is
smallest at -40 °C; that the shunt below mends it fits this cause, which was not traced further. A
.nodeset of the bias point and the preset did not help.

With rshunt = 1e11 (10 pS from every node to ground) the ff_cold settling deck's operating point
converged (vctrl 0.362463 V against the preset 0.362467 V), and so did the preset deck at the ss,
-40 °C crossing. Every operating-point deck (spice.op_deck) now carries it. An operating point gives
only node voltages, and the shunt draws at most 7 pA a node.

The shunt does not mend the transient. Started from that operating point at chgtol = 1e-16, the
ff_cold settling deck still stopped at the first fb edge (1.49 ns) with a time step too small, so it
keeps its start from given voltages at 1e-17, and its transient decks carry no shunt.
