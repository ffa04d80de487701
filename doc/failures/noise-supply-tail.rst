Kick shifts still moving when read
==================================

With the footer ring, charge kicked into a stage node ends on the ring supply's decoupling capacitor, which
relaxes over about three cycles and keeps moving the edges. At tt, M = 24, a kick of 1.25 fC at a quarter
of the cycle advanced the next edge by 2.2 ps and ended 0.1 ps late. With kicks five cycles apart, the mean
of the edges between kicks caught this tail, and the fit of the edges missed by up to 15 ps.

The kicks now lie 16 cycles apart, and the edges are fitted with a step and an exponential tail for every
kick, with a time constant common to all of them. Kicks of alternate sign, first used to keep the phase
from drifting, then landed in pairs at almost the same phase, because each moved the ring by nearly the
step between kicks. The stage-node kicks now share one sign, are smaller (0.5 fC) and sweep the cycle
about twice.

The same tail showed that the ring supply has a sensitivity of its own (-1.79e14 rad/C at tt, M = 24), so
kicks into the supply node are part of the run, and the noise of the pull-down devices, which flows from
the stage node into the supply, counts through the difference of the two sensitivities.
