Ring regulator whose input pair starved its tail
================================================

The ring regulator first compared a tap of vreg with the ladder's vfour tap (0.32 V at tt) on an nmos
pair. The pair's sources sat 10 mV above ground, the tail left saturation and delivered about 70 % of
its current, and both sides fell below the shunt current that the diode load takes (regulator with
bias, schematic, operating point at tt, 2026-12-23). The loop then could not hold vreg, which settled
50 mV below its target, and the supply rejection at 1 to 10 MHz exceeded 1 with the loop near its rail.

The ladder now has a tap at 0.825 of its top (vref, 0.47 V), and the regulator's divider matches it.
The pair's sources sit at 0.16 V, and the loop holds vreg within a few millivolts of the ladder's top.
