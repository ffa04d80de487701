Tracker sweep without a shunt at the cold drift end
===================================================

With the regulated ladder in the bias block, the ring bench's drift case at ss, 0.665 V and -40 °C
stopped: the tracker's dc sweep (bias and tracker) found no operating point, with gmin and source
stepping failing and the transient operating point ending in a time step too small (ring bench at
ss_hot by hand on the working tree, 2026-12-23). The bench's operating-point decks already carry
spice.OP_SHUNT for the cold corners (spice-cold-operating-point.rst), but its three dc and noise decks
of the tracker did not. They now do, the shunt drawing picoamperes against the tracker's nanoamperes,
and the sweep's vctrl range moved to 0.15 to 0.55 of vdd to keep VMID, now near 0.34 of vdd, inside it.
