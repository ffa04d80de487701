Time step too small at a kick
=============================

The impulse-sensitivity run at 4 GHz (M = 16, tt) stopped with a time step too small at the first corner
of its second kick, at 11.52 ns. The kicks' piecewise-linear points were written with six significant
digits, which rounds them by up to 0.05 ps there and by up to 0.5 ps beyond 100 ns, against kick edges of
0.5 ps. With the points written to twelve digits the same run passes, as do the runs at 6 GHz. The exact
mechanism inside the simulator's breakpoint handling was not isolated.
