Simulator rate and run times
============================

The plan sized every bench from an assumed 4 µs of CPU for each transistor and accepted time step of the
kit's BSIM-CMG model, loaded into ngspice 45 through OSDI. The rate was measured before any block was
designed, then again on the benches. All runs are single-threaded ngspice processes (num_threads = 1) with
trapezoidal integration.

Measured rate
-------------

=========================================  ============  ========  ===========  =================
Run                                        Transistors   Steps     CPU (s)      µs a device-step
=========================================  ============  ========  ===========  =================
three-stage ring of 4-fin inverters,       6             20,012    2.22         18.5
10 ns, idle machine
ring bench, one band, shared machine       163           --        --           23 to 27
settling run at tt (detector, pump,        273           109,561   858          28.7
filter and bias on transistors)
whole loop at tt, run A (9 ns)             1,108         6,331     354          50.5
whole loop at tt, run B (45 ns)            1,108         36,385    1,913        47.5
=========================================  ============  ========  ===========  =================

The first row is the rate on an idle machine: 18.5 µs a device-step, or 7.4 µs a device and Newton
iteration at 2.5 iterations a step. That is 4.6 times the plan's figure. The later rows ran while five or
six other simulations shared the machine's eight cores, and the whole loop needs 4.7 Newton iterations a
step against 2.5 for the bare ring, so its rate is close to three times the idle one. The settling and
whole-loop rows come from runs of the lock bench's decks at tt outside sign-off (the same decks that the
bench writes).

Bench run times
---------------

signoff runs every bench at every corner, 19 runs on the configuration of 2026-12-21, eight at a time on
8 cores. Every ngspice process of every bench first takes one of the machine's cores, an exclusive lock
on one of eight files (mahclk/spice.py, core()), so the benches together never run more ngspice
processes than there are cores, and a core left idle by one bench goes to another. The lock bench asks
first, because it is the longest path: while one of its runs waits, a free core goes to it. Within the
lock bench, the two settling runs go beside runs A and B. Every transient takes its maximum step from the
period of what it measures, 50 steps a cycle, except where the kit's devices need less: the settling and
whole-loop runs start at 5 ps, because with 20 ps or 80 ps Newton fails at the reference driver's edges
(settling decks at tt, 2026-12-21), and the pump bench's loop runs keep 1 ps for their picosecond charge
balance.

The CPU of each bench at one corner is the sum of ngspice's analysis time over its runs, from the bench runs
of 2026-12-21 (`signoff sim` one corner at a time, on a machine shared with other simulations). The plan's
budget is given beside each.

=========  ==========  ===========================  ===========================================
Bench      Budget      Measured CPU a corner        Runs
=========  ==========  ===========================  ===========================================
ring       10 min      6.6 to 8.1 min               148 ring runs (bands, tracker, drift ends)
divider    8 min       12.4 min tt, 12.8 ss_hot,    7 runs: the nine ratios in one deck a ring
                       11.2 ff_cold (2026-12-21)    setting, two frames judged at each S
pump       5 min       5.1 to 6.3 min               17 runs
phases     7 min       2.5 to 3.0 min               24 runs, 20 of them mismatch seeds
model      6 min       3.5 to 7.2 min, and about    block measurements, 45 to 62 ring runs, the
                       9 min more for the jitter    controller's cold start on Icarus, and the
                       estimate at M = 16 and 24    jitter estimate
lock       40 min      65 min at tt                 measurements as the model bench, the settling
                                                    runs (855 s and 330 s), runs A and B (2,387 s)
logic      2 min       2 min, one run               Icarus and cocotb, no ngspice
=========  ==========  ===========================  ===========================================

The divider and lock benches are over their budgets. The lock bench sets the sign-off's wall time, because
its runs are serial under the worker share and signoff starts it after the block benches.

Sign-off run time
-----------------

`.ci/run` on a fresh clone with an empty HOME (commit 587aff6, 2026-12-21, 8 cores) took 3,575 s (59.6
minutes), of which `signoff run` took 3,538 s. Its ngspice runs add up to 11,202 CPU-seconds (187
CPU-minutes): ring 299 to 400 s a corner, divider 737 to 997, pump 267 to 306, phases 149 to 153, model
597 to 714 (the noise decks count only their last analysis) and lock 3,015 s at tt. The lock bench stopped
early at ss_hot (992 s) and ff_cold (282 s), so a whole run needs about 77 CPU-minutes more, near 265 in
all, and its wall time is set by the lock bench at ff_cold, which starts about 13 minutes into the run.
Both are over the plan's 45 minutes and near its 280 CPU-minutes.

Whole-loop settling on transistors
----------------------------------

At tt the settling run (behavioural ring and dividers) reaches the 80 ps window 40 ns after the loop
closes, and lock needs 64 cycles held inside it, so a whole-transistor settling run must cover about 300 ns.
Run A and run B cost 39 s of CPU for each nanosecond of the whole loop at tt on the shared machine (30 s at
ss_hot and 49 s at ff_cold; lock bench runs of 2026-12-20, about 59 ns of loop each). The
whole-transistor settling run would therefore take about 12,000 s (3.3 hours) of CPU at tt, or about
1.3 hours at the idle rate. This is an estimate from the measured rate, not a run. It is far beyond the
30 minutes a corner that allows one run, so the settling run with the fitted behavioural ring and dividers,
followed by ten reference cycles with every block on transistors, stands in for it at every corner.
