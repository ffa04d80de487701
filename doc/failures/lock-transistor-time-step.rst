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

The tighter charge tolerance (chgtol = 1e-17) that every run of the whole loop then used nearly doubled
its CPU: run A at tt took 5,808 time points and 454 s at 1e-17, and 3,052 points and 243 s at 1e-16, with
fb's edges 2 to 3 ps apart between the two (runs of the lock bench's run A deck at tt, 2026-12-21). At the
default tolerance (1e-14) it stopped after 1.4 ns. At ff_cold, 1e-16 stopped 2.5 ns into the run with a
5 ps maximum step and 4.3 ns in with 4 ps, and ran to the end with 3 ps or 2 ps (313 and 316 s). Neither
xmu (0.3 to 0.45), rshunt, itl4 nor a wire load on the node that ngspice named got the 5 ps run past its
stop, and gmin left the 2 ps run unchanged to the last digit. The node named moved to a detector flop when
the reference driver was placed after the loop in the deck, and the cause inside the kit's model was not
found. The runs of the whole loop now try 1e-16 at 5 ps, then 1e-16 at 2 ps, then 1e-17 at 2 ps and 1 ps,
and run B starts where run A's ladder ended. The settling runs, which last five times as long, go to
1e-17 at 5 ps after 1e-16. At ff_cold, where both start from given voltages, both stopped at 1e-16,
so a settling run started from given voltages begins at 1e-17.
