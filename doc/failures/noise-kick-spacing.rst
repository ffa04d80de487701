Impulse-sensitivity kicks ten cycles apart
==========================================

The impulse-sensitivity run is the jitter estimate's longest: 124,000 time steps at tt, 135 s at
M = 16 and 231 s at M = 24 (model bench at tt, 2026-12-21, `signoff sim`), for 32 stage-node kicks
and four supply kicks 16 cycles apart. With the kicks 10 cycles apart the run took 81,000 steps, and
the fit of the edges held (residual 7.6 fs, the supply's tail 2.8 periods, as with 16). But at M = 24
the stage-node kicks landed in pairs at almost the same phase, so the cycle was sampled at 17 phases,
not 32, and one kick that fell just before s1's rising crossing was read at phase 0.003 with the
sensitivity of the cycle's end. The ring's part of the estimate moved from 1.527 to 1.644 ps, and
the total from 2.505 to 2.578 ps. Where each kick lands depends on how far the ring's period strays
from the lock point's between kicks, so the spacing is not free, and the kicks stay 16 cycles apart.
