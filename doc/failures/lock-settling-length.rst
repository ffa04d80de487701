Settling run too short for the narrower loop
============================================

With the trim set for a crossover near 8.5 MHz, the settling run at tt (fb 1 ns late at closing,
schematic pfd, cp, lf, bias and track, behavioural ring) undershoots to -252 ps and comes back
inside 80 ps for good only at the 39th reference cycle (159.5 ns after closing), because the tail
follows the filter zero's time constant R1·C1 (85 ns). The run lasts 100 cycles, so it ends with 61
cycles held against the 64 that settled needs, and locked reads 0 although the loop has locked. The
loop model at the same parameters comes inside at the 37th cycle. The closing at 5 ns also falls
inside the up pulse of the cycle before, which adds about half a nanosecond of pump current ahead
of the step. The settling run now lasts 130 cycles after closing, which leaves 27 cycles of margin
over the 103 (39 plus 64) that tt needs.
