Plant lost fb edges at step ends
================================

Before the per-cycle loop model existed, the plant integrated the ring's phase itself, looking for
the next half-cycle crossing within each step. When rounding put a crossing exactly at the end of
a step it was not seen, the phase passed the level, and the next target skipped a whole edge: a
test of the fb period found 8 rises in 40 ns at 250 MHz instead of 9. The same plant held the
tracker still whenever vctrl was held.

The plant now takes fb's edges, the flags and vctrl from ``mahclk.loop.CycleLoop`` and adds only
the fb clock's falling edges, the pins and the calibration counter. Its tests check the fb period
to 1 ppm, the high time of every fb cycle, and one edge every other reference cycle at 125 MHz.
