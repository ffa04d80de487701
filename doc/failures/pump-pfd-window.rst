Lock window too short at ff_cold
================================

The lock-window flags sample up and dn a fixed delay after ref and fb. Up stays high after a lagging
fb edge for the reset time plus the clock-to-output delay, so late is set from a phase equal to the
sampling delay less that time, not from the delay itself. With six long-channel stages the delay was
152 ps at tt and 113 ps at ff_cold, and at ff_cold fb lagging or leading by only 50 ps set late or
early: six of the ten lock-window cases came out wrong.

The delay line has eight stages again, 205 ps at tt, and the bench prints the phase at which each flag
starts (window_early_phase_ps, window_late_phase_ps) beside the sampling delays. The flags must stay
clear at 50 ps and be set at 300 ps, so the phase is aimed near 120 ps at tt.
