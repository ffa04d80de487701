Run A stopped with a time step too small at ff_cold
===================================================

In the first sign-off run of the re-sized loop (2026-12-21), run A of the lock bench at ff_cold (the whole
loop on transistors, pump off, no reference, 5 ps maximum step) stopped 5.84 ns in with a time step too
small, ngspice naming the reference driver's inner node although its input was held at zero. The bench
exited, so lock_corners had no figure there, while tt and ss_hot ran on. The cause inside the kit's
model was not found. A transistor or settling run that stops this way now runs again at a 2 ps, then a
1 ps, maximum step, each retry printed; run B tries every step from 5 ps itself, because its start differs
from run A's. A smaller step costs about 1.5 times the CPU.

At ff_cold the settling runs then stopped at their first step: their operating point does not converge
(dynamic and true gmin stepping and source stepping all fail), with the tracker, the pump, the bias block or
the behavioural ring each replaced in turn, at 25 °C, at 0.7 V and with the typical model cards, while the
tt deck converges. Where the operating point fails, the settling run now starts from given voltages (uic):
every source node at its level at time zero, each driver after its input, the bias block, pump and tracker
at their own operating point, and vctrl and C1 at the preset. The second settling run is used only by the
comparison with the model, so where it fails the comparison is left out and lock is judged as before.
