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
included, in the CI check run of `.ci/run` on a fresh clone of commit 1143193 with an empty HOME
(2026-12-22, 8 cores, no other simulation on the machine). Every core was busy for most of that run, and
a busy machine costs more CPU a Newton iteration than an idle one, so these figures are larger than those
of the same decks run alone. The plan's budget is given beside each.

=========  ==========  ===========================  ===========================================
Bench      Budget      CPU a corner, tt, ss_hot,    Runs
                       ff_cold (min)
=========  ==========  ===========================  ===========================================
ring       10 min      9.2, 11.3, 8.7               148 to 153 ring runs (bands, tracker, drift
                                                    ends, supply pushing)
divider    8 min       7.0, 11.0, 10.4              7 runs: the nine ratios in one deck a ring
                                                    setting, two frames judged at each S
pump       5 min       4.6, 4.7, 3.2                17 runs, the loop runs at a 2 ps maximum step
phases     7 min       2.7, 2.8, 2.8                24 runs, 20 of them mismatch seeds
model      6 min       14.2, 14.1, 16.5             block measurements, ring runs with the bank at
                                                    both rails, the jitter estimate at M = 16 and
                                                    24 with the dividers and output path (the
                                                    noise decks count only their last analysis)
lock       40 min      35.4, 23.6, 40.1             measurements as the model bench, the settling
                                                    runs (979, 494 and 987 s; 189, 177 and
                                                    330 s), runs A and B (890, 683 and 1,017 s)
logic      2 min       one run, no ngspice          Icarus and cocotb, 93 s
=========  ==========  ===========================  ===========================================

The divider, model and lock benches are over their own budgets, and the sum is within the plan's. The
divider's judged ring cycles alone cost about 410 s a corner (doc/failures/divider-bench-time.rst). The
lock bench at ff_cold is the longest: its settling runs start from given voltages at the tighter charge
tolerance, where the 20 ps step saves nothing (doc/failures/lock-settling-step.rst), and its runs A and B
need a 2 ps step. The divider and output path of the jitter estimate add 70 to 79 s a corner to the
model bench.

Sign-off run time
-----------------

That CI check run took 2,056 s (34.3 minutes) and ended SIGNOFF OPEN, with only the three rows of the
controller's flow open; `signoff run` took 2,014 s of its spec group. Its ngspice runs add up to 13,333
CPU-seconds (222.2 CPU-minutes), and all its processes to 13,457 s of user time. Both are within the
plan's 45 minutes and 280 CPU-minutes; the faults are not built yet and have the remaining 57.8
CPU-minutes (signoff/pending, ci-budget).

Bench runs started and ended (minutes from the start of `signoff run`, from the times of their files):
ring 0 to 9.3, 8.1 and 6.9; pump 0 to 1.8 and 6.9, and 1.8 to 8.5 at ff_cold; divider 0 to 10.2, 5.0 and
8.0; phases 5.0 to 10.1; model 8.0 to 28.9, 8.1 to 30.4 and 8.5 to 33.6; lock 9.1 to 27.4, 9.3 to 22.3
and 9.7 to 30.6 at ff_cold; logic 10.1 to 11.7 (tt, ss_hot and ff_cold in that order where three are
given). The model bench at ff_cold now sets the end. It yields its cores to the others, so it ran its
jitter estimate after the lock benches had ended, and that estimate runs its two modes one after the
other. The next run of the same benches (052ad67, below) took 9 minutes longer, 43.5 minutes, with
every figure equal: the run time varies by that much between runs, and the margin to 45 minutes is
small. Running the two modes' jitter estimates side by side would shorten the model bench's tail; it
is not done yet.

Earlier runs of the whole `.ci/run`, each on a fresh clone with an empty HOME, machine otherwise idle:

===========  ========  ==========  ==========================================================
Commit       Wall      ngspice     What changed
             (min)     (CPU-min)
===========  ========  ==========  ==========================================================
c05bba4      53.9      328.7       a free core to the lock bench's runs first; the ring benches
                                   ran 22 minutes and the lock bench at ff_cold started at 21
b10fdda      62.9      --          a free core to the bench that started first (the landing run;
                                   its CPU was not kept)
d6534b7      50.3      272.8       settling runs at trtol = 1 with 20 ps, falling to 5 ps still at
                                   trtol = 1, which cost ff_cold 2,183 s; the pump's loop runs at
                                   2 ps; the jitter estimate without its own band search; the
                                   model bench yields
b1c345f      41.5      265.7       trtol = 1 only with the 20 ps step
1143193      34.3      222.2       the jitter estimate with the dividers and output path, the bank
                                   at both rails, supply pushing, the tracker at 12 MΩ; the lock
                                   benches took 5 to 18 fewer CPU-minutes a corner than in the
                                   run of b1c345f
052ad67      43.5      242.0       the same benches as 1143193 (the preset decks run through
                                   spice.run_ops), every figure equal; the model bench at
                                   ff_cold took 22.5 CPU-minutes against 16.5 and set the end at
                                   42.5 minutes, and the lock bench at ff_cold 48.0 against 40.1
===========  ========  ==========  ==========================================================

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
