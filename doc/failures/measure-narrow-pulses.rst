Harmonic blind to narrow pulses
===============================

``harmonic`` resampled the waveform at 256 points a period before projecting it. At a 4 ns reference
period the points lie 15.6 ps apart, and a pump pulse of a few picoseconds on the control voltage can
fall between them. A train of 7 ps pulses then read as zero ripple, which would have passed any spur
limit.

The simulator's own time points inside the window are now merged into the even grid, and the
projection is integrated with the trapezoid rule over the merged grid. A test with 1 mV pulses of
7 ps every 4 ns checks the fundamental against 2·h·w/T within 1 %.
