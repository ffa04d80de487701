Time step too small at 50 steps a cycle
=======================================

Ring runs at 50 steps a cycle, the maximum step that the bench must use, sometimes ended with a time
step too small in the middle of the run, the trouble node being the footer node vgnd. A single ring of
band 24 at ff_cold (5.9 GHz, 3 ps maximum step) failed this way with every tolerance tried (reltol,
abstol, chgtol, trtol) and with gear integration, with the old and the new level shifter, and ran at
1 ps. The same ring among three in one deck ran. The cause was not found; it looks like a convergence
failure of the kit's devices at some bias point that a coarse step happens to land on.

The bench repeats such a run once at 100 steps a cycle, and a run whose held operating point fails
once from its initial conditions alone (uic) with a longer settle. Every repeat is printed with the
name of the first try, whose log stays in its folder, and a second failure of the same run stops the
bench. The notice quoted the first try's log until the ff, -40 °C crossing with R and C +20 %
(2026-12-21), where band 63 repeated at 100 steps a cycle and ran, but the quoted "Timestep too
small" voided the whole run.
