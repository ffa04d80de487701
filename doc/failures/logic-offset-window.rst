Frequency offset that never tested the lock count
=================================================

The frequency-offset case first ran fb 1 % and 0.25 % fast with vctrl stuck. A controller that
asserted lock after 16 clean cycles instead of 64 still passed it. With fb fast the phase error
only grows in one direction, so after each slip it crosses the 120 ps half-window once, and at
0.25 % (10 ps a cycle) it stays inside for only 12 cycles.

The second offset is now 0.1 %, about 30 cycles inside the window after each slip, and the
16-cycle controller asserts lock there. The cold start at every mode also checks that lock comes
no sooner than 66 cycles after the loop closes.
