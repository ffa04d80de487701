Ring frequency read before the ring settled
===========================================

The band search and the lock point of the estimate started each ring from initial conditions and read its
frequency after six cycles. The footer ring's supply node and the floating plates of its bank settle over
twenty cycles or more after such a start: at ss_hot band 32 ran at 200 ps a period in its second cycle and
at 311.9 ps after thirty. The band search then chose a band from frequencies still on the move.

Each frequency run now compares its last cycles with the cycles before them and, when they differ by more
than 0.1 %, runs again twice as long, starting the ring supply at the voltage it reached. A run that still
drifts after four tries fails. The impulse-sensitivity run starts its ring supply at the lock point's
voltage and waits forty cycles before the first kick.
