Time step too small in starved rings and in the detector
========================================================

Two runs of the model bench ended in "timestep too small": a ring with vtrack near the low end of the
tracker's range, where the footer is nearly off, and the two detectors of the lock-window run with a
5 ps maximum step. With the tighter charge tolerance that the lock bench already uses
(chgtol = 1e-17) both run. It doubles the CPU of a ring run, so it is kept to the tracker sweep and
the window run. Rings of the bands that switch in the largest bank capacitor also stopped on that
switch's node (k1_5) at tt and at ff_cold, a few tenths of a nanosecond into the run, and a ring started
from a state taken in the middle of an edge stopped at its first step (ss_hot). The state is now taken
a quarter period after a rising edge of out, with the output loads, and a ring run that stops is run
again with the tighter tolerance, from the same states, then from a plain start (one stage low and the
regulated ground at a seed) if that fails as well.

With the mended divider cells (doc/failures/divider-rail-doubled-load.rst), the model bench's divider
delay run, a ring with the whole divider, stopped the same way at ff_cold 0.57 ns into the run, on the
ring's regulated ground and a bank switch node (``make signoff`` on a clean clone of commit 4cb6d7f,
2026-12-22), and so did the lock bench, which takes the same run. The same deck with the tighter
tolerance ran to its end. A divider delay run that stops in a time step too small is now run once
more with that tolerance (mahclk/blocks.py, divider_delay; tests/test_blocks.py has the case).
