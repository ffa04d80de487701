Supply pushing read before the bank plates settled
==================================================

The ring bench first read the supply pushing from rings that settled for fourteen cycles, as the leakage
run does, and counted three. At tt it gave -1.954 MHz/mV at band 19 and vctrl 0.3302 V (ring bench,
schematic, 2026-12-21). The footer node reached its new level within ten cycles, but the period kept
moving: the plates of the bank's off bits, which float behind their open switches, started some 60 mV
above their running level and took about twenty cycles to reach it. The same decks run for 120 cycles
gave the following, the frequencies read over eight cycles after each settle.

=================  ==================
Cycles settled     Pushing (MHz/mV)
=================  ==================
30                 -2.010
50                 -2.010
80                 -2.009
100                -2.006
=================  ==================

Halving the maximum step moved the figure by less than 0.1 %. The pushing runs now settle for thirty
cycles and count eight, which costs about 3 s of CPU a run, and the bench at tt reads -2.010 MHz/mV
(ring bench, schematic, 2026-12-21).
