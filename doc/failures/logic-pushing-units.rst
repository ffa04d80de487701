Supply pushing a thousand times too large in the logic bench
============================================================

The first supply cases converted the ring bench's pushing, given in MHz/mV, with a factor of 1e9
where 1e6 belongs, so a 17 mV ripple moved the plant's ring by tens of gigahertz. Every step and
ripple case then read nearly every cycle outside the window (99.9 %), and no cold start locked.

Bench.supply now scales by 1e6 Hz per MHz, a ±35 mV step moves the tt ring by 70 MHz, and the
excursions read 0 to 22 cycles outside the window, in line with the loop calculation that the
cases were built from.
