Run ended by a step too small at its stop time
==============================================

One ratio run of the divider bench stopped with "Timestep too small" at exactly its stop time
(10.9975 ns), naming the branch of a source that had not changed for 10 ns. The stop time came from
the measured ring period and lay off the 1 ps step grid, and ngspice's last step shrank to nothing
before the final breakpoint.

The bench now rounds every stop time up to whole tens of picoseconds.
