Filter charge read through the ring's ripple
============================================

The correction check of the ten-cycle transistor run read the filter charge as C1·v(mid) + C2·v(vctrl)
at one instant a quarter period ahead of each reference edge, and required every cycle with more than
10 ps of offset to change it with the offset's sign. Three things were wrong with that. vctrl carries
the ring's ripple through the varactors, 7.7 mV peak to peak at ss_hot, which is about ±4 fC on C2 at
a single instant, as much as a 70 ps pump pulse. The varactors themselves hold charge from vctrl that
the sum leaves out. And the pump balances at an offset of 15 to 18 ps (the pump bench's
phase_error_ps), so cycles between that offset and zero correctly pump against the offset's sign and
fail a 10 ps threshold.

The check now measures the step of vctrl across each pump pulse: the mean over whole ring periods
after the pulse, less a line through the period means before it, so the ripple averages out, the
filter's own redistribution through R1 is taken off, and the capacitance on vctrl does not matter.
The correction is right when a least-squares line of step against offset rises (the pump corrects
towards the balance offset) and explains the steps (r² at least 0.7), over at least three cycles whose
offsets spread by 20 ps or more; otherwise it is undecided and not right. The bench prints the line's
slope, its r² and the balance offset where it crosses zero. tests/test_lock.py covers a known line
with ripple and drift added, a falling line, unrelated steps, too little spread, and the pairing of
each step with its own cycle.
