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
processes than there are cores, and a core left idle by one bench goes to another. A free core goes to
the bench that started first among those waiting, except that the model bench yields: its runs count as
started long after every other bench's, because no bench waits on it, while the lock benches, which
signoff starts after it, hold the longest runs. Within the lock bench, the two settling runs go beside
runs A and B. Every transient takes its maximum step from the period of what it measures, 50 steps a
cycle, except where the kit's devices need less: the whole-loop runs start at 5 ps, the settling runs
at 20 ps with the truncation error held seven times tighter (doc/failures/lock-settling-step.rst), and
the pump bench's loop runs at 2 ps, which moved the static phase error by at most 0.26 ps and the
spur by at most 0.09 dB from their values at 1 ps (pump bench at the three corners, 2026-12-21).

The CPU of each bench at one corner is the sum of ngspice's analysis time over its runs, failed attempts
included, in the CI check run of `.ci/run` on a fresh clone of commit c05bba4 with an empty HOME
(2026-12-21, 8 cores, no other simulation on the machine). Every core was busy for most of that run, and
a busy machine costs more CPU a Newton iteration than an idle one, so these figures are larger than those
of the same decks run alone. The plan's budget is given beside each.

=========  ==========  ===========================  ===========================================
Bench      Budget      CPU a corner, tt, ss_hot,    Runs
                       ff_cold (min)
=========  ==========  ===========================  ===========================================
ring       10 min      9.6, 10.5, 7.6               148 ring runs (bands, tracker, drift ends)
divider    8 min       11.4, 10.9, 11.5             7 runs: the nine ratios in one deck a ring
                                                    setting, two frames judged at each S
pump       5 min       8.5, 8.2, 8.0                17 runs
phases     7 min       3.8, 3.9, 4.7                24 runs, 20 of them mismatch seeds
model      6 min       19.3, 19.4, 23.0             block measurements, ring runs, the jitter
                                                    estimate at M = 16 and 24 (the noise decks
                                                    count only their last analysis)
lock       40 min      53.7, 46.1, 68.8             measurements as the model bench, the settling
                                                    runs (1,349, 1,336 and 1,719 s; 461, 388 and
                                                    592 s), runs A and B (1,292, 917 and 1,678 s)
logic      2 min       one run, no ngspice          Icarus and cocotb
=========  ==========  ===========================  ===========================================

The divider, pump, model and lock benches are over their budgets. The divider's judged ring cycles alone
cost about 410 s a corner (doc/failures/divider-bench-time.rst).

Sign-off run time
-----------------

That CI check run took 3,236 s (53.9 minutes) and ended SIGNOFF OPEN, with only the three rows of the
controller's flow open; `signoff run` took 3,169 s of it. Its ngspice runs add up to 19,722 CPU-seconds
(329 CPU-minutes), and all its processes to 19,911 s of user time. Both are over the plan's 45 minutes
and 280 CPU-minutes, the faults not yet counted.

The wall time is set by the lock bench at ff_cold, whose own runs took 33 minutes but which started 22.5
minutes into the run. signoff runs eight bench runs at once, in the order of the specification's rows,
and the lock bench at ff_cold is the eighteenth. In that run the lock benches took a free core first
while one of their runs waited, so that the ring and model benches, which held signoff's places, ran 20
and 31 minutes. A free core now goes to the bench that started first instead, so that the benches end in
signoff's order and the lock benches start sooner; that policy came after the CI check run, was checked by
its tests and one bench run (pump at tt), and its effect on the whole run is not measured.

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
