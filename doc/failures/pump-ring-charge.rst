Ring varactor charge in the filter measurement
==============================================

The pump bench first took the net charge per reference cycle from the filter capacitors with the ring
running on vctrl. The varactors exchange about 15 fC peak to peak with vctrl at the ring frequency,
and the ring's mean varactor charge keeps drifting for several nanoseconds after start-up and after
every control-voltage step. One picosecond of phase error is worth about 0.1 fC, so the sampled charge
moved by several picoseconds from run to run.

The pump runs now leave the ring out and measure the filter charge, which is then exact (it agrees
with the integral of the pump's output current to 0.002 fC). The ring enters through its own runs at
each control voltage: its settled mean current out of vctrl, measured over whole ring periods after
5 ns, is taken off the pump's net charge, and its mean capacitance at vctrl sits beside C2 when the
ripple is computed from the pump's current. A first version of those runs stepped vctrl through every
voltage with 1.5 ns of settling and read up to three times the settled current.
