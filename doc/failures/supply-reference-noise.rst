Ring regulator that passed the ladder's supply ripple
=====================================================

With a loop crossover of 50 MHz, the ring regulator copied vref faithfully, and vref is a tap of the
ladder, whose own loop is slow (its dominant pole sits on the pass gate) and lets the top follow vdd
above a megahertz. The rejection from vdd to vreg was 0.41 at 10 MHz and 0.34 at 30 MHz at tt, and 0.76
at 10 MHz at ss_hot (regulator with bias, schematic, ac runs, 2026-12-23), which is where the loop's
high-pass lets ring frequency noise through.

The reference now reaches the regulator through 50 kΩ and 3 pF, a pole near 1 MHz. The rejection at
10 MHz is 0.04 at tt and 0.16 at ss_hot. The filter settles in about 150 ns, which falls within the
controller's bias-settle state before the band search counts.
