Held operating point failing at -40 C
=====================================

The ring runs start from an operating point with one stage node and the footer node held (.ic
without uic), so each ring starts at its running level and needs only a few cycles to settle. At
0.665 V and -40 C the operating point of the two slowest bank rings failed, gmin and source stepping
included, and ngspice stopped with a time step too small at the initial point. The log named the
internal drain nodes of the varactors as singular: with source and drain both on vctrl and the gate
on a held node, those nodes have almost no conductance to anything when cold.

Every ring deck now sets rshunt to 1 Tohm, which gives each node a path to ground. It draws under a
picoampere from vctrl, far below the varactor leakage that the bench reports.
