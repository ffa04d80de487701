Operating point of the bias core lost in gmin stepping
======================================================

With the reference core at 4.5 µA the model bench stopped at ff_cold (0.735 V, -40 °C, R and C -20 %) in
the supply run's rail deck: bias, the ring's regulator and the ring's draw at its lock point as an ideal
0.192119 mA load. Direct Newton, dynamic gmin stepping, true gmin stepping, source stepping and the
transient op all failed, the last with a time step too small at the power-down inverter's output
(model bench at ff_cold, schematic, 2026-12-23).

The circuit is sound there: the same deck run as a transient from vdd = 0 (a 100 ns ramp, the load
after 1 µs) settles with the top at 0.5723 V and vreg at 0.5728 V, and the same deck with the load at
0.15, 0.17 or 0.21 mA finds its operating point by dynamic gmin stepping. Over 200 loads from 0.10 to
0.25 mA at ff_cold every one converged; the failure hangs on the exact numbers, not on the circuit
(hand runs of the failed deck). Every operating point of these decks needs gmin stepping, because
direct Newton does not converge on the two loops and their start-up devices.

Fix: a deck whose log shows that its operating point could not be found is run once more with
``.option gminfactor=3`` (gmin stepped by 3 instead of 10), its first log kept beside it as
ngspice_first.log; the failed rail deck converges so. A second failure stops the run as before.
