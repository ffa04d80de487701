Run A stopped with a time step too small at ff_cold
===================================================

In the first sign-off run of the re-sized loop (2026-12-21), run A of the lock bench at ff_cold (the whole
loop on transistors, pump off, no reference, 5 ps maximum step) stopped 5.84 ns in with a time step too
small, ngspice naming the reference driver's inner node although its input was held at zero. The bench
exited, so lock_corners had no figure there, while tt and ss_hot ran on. The cause inside the kit's
model was not found. A transistor or settling run that stops this way now runs again at a 2 ps, then a
1 ps, maximum step, each retry printed; run B tries every step from 5 ps itself, because its start differs
from run A's. A smaller step costs about 1.5 times the CPU.
