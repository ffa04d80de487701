Detector without an operating point
===================================

The detector's flops first kept their outputs on dynamic nodes, and the lock-window delay lines used
stacked inverters. At ff_cold every pump run failed its operating point (gmin and source stepping
both failed), because at -40 C the floating outputs and the mid nodes of the stacks, with both devices
off, are held by leakage of order 1e-18 A. A global shunt resistance did not help.

The flop outputs now have weak keepers of single long devices (l=100n), the delay stages are single
inverters of l=120n, and no stack is left whose middle node floats with the detector idle. The pump
bench starts the flops idle with an initial condition on the two flop outputs.

A first fix moved the clock device of the sampling flop's input stage to the rail. That left the node
between the two pmos devices floating high while the clock was high, and when up fell it shared its
charge with the stored low level and flipped the flag: all four lock-window cases failed at ff_cold.
The clock device is back next to the stored node.
