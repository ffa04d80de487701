No operating point for the divider decks
========================================

The first prescaler test deck stopped before the transient with "Timestep too small" at the initial
time point, after gmin and source stepping had both failed. In a TSPC flop some nodes float in each
clock phase (the output stage while the clock is low, the first stage while it is high), and the
kit's BSIM-CMG devices leave Newton with nothing to hold them. A 1 Gohm shunt on every node
converged, but it would be a bench-only element on every net.

The divider bench starts every transient from zero with uic, as the ring bench does. The ring starts
by itself, the program counter is held in reset for the first 0.3 ns, and the calibration counter's
preset runs set their state by initial conditions.
