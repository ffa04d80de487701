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
included (the "Total analysis time" of every ngspice log in the bench's folder), in the CI check run of
`.ci/run` on a fresh clone of commit 224251f with an empty HOME (2026-12-22, 8 cores, no other simulation
on the machine). Every core was busy for most of that run, and a busy machine costs more CPU a Newton
iteration than an idle one, so these figures are larger than those of the same decks run alone. The
plan's budget is given beside each.

=========  ==========  ===========================  ===========================================
Bench      Budget      CPU a corner, tt, ss_hot,    Runs
                       ff_cold (min)
=========  ==========  ===========================  ===========================================
ring       10 min      4.4, 5.2, 3.7                151 ring runs at tt (bands, tracker, drift
                                                    ends, supply pushing)
divider    8 min       5.4, 5.1, 5.2                7 runs: the nine ratios in one deck a ring
                                                    setting, two frames judged at each S
pump       5 min       2.1, 2.0, 1.9                17 runs, the loop runs at a 2 ps maximum step
phases     7 min       2.0, 1.7, 1.9                24 runs, 20 of them mismatch seeds
model      6 min       8.9, 9.4, 11.1               block measurements, ring runs with the bank at
                                                    both rails, the jitter estimate at M = 16 and
                                                    24 with the dividers and output path side by
                                                    side (the noise decks count only their last
                                                    analysis)
lock       40 min      19.2, 16.2, 27.1             measurements as the model bench, the settling
                                                    runs (374, 327 and 642 s; 136, 131 and
                                                    190 s), run B (582, 461 and 715 s) and run A
logic      2 min       one run, no ngspice          Icarus and cocotb, 86 s
=========  ==========  ===========================  ===========================================

The model bench is over its own budget, and the sum is within the plan's. The same
benches cost about half the CPU of the run of 1143193 below; the divider is smaller per corner since
its mend, but the ring, pump and lock decks did not change, and this run's machine was started afresh
the same day. Its rate per core against the earlier machine's was not measured on its own, so the
halving is not claimed for the design. The lock bench at ff_cold is the longest: its settling runs start
from given voltages at the tighter charge tolerance, where the 20 ps step saves nothing
(doc/failures/lock-settling-step.rst), and its runs A and B need a 2 ps step. The divider and output
path of the jitter estimate add 44 to 52 s of analysis time a corner to the model bench.

Model bench side by side
------------------------

The model bench runs its independent parts side by side. The ring runs of one measurement (the bank,
each search step, the curves and each tracker level) run together, and a run that must be repeated
starts again as soon as it has ended. The pump, tracker, lock-window and filter-preset runs go beside the
first rings, the tracker's first runs beside the curves, and the low and high levels of the tracker
sweep beside each other and the divider delay. The jitter estimate starts once the band search has
chosen the bands of M = 16 and 24, so its lock points, its impulse-sensitivity and .noise runs and the
divider and output path run beside the rest of the loop model. Only the pump's noise waits for the trim,
and it runs beside the cold start. Every run keeps its deck, its folder and its starting state. In two
runs at ff_cold (2026-12-22) all 93 decks and their accepted time points were the same as before the
change, and so was every figure except cpu_s, jitter_path_cpu_s and jitter_cpu_s, which count the same
runs as before and move with the machine's load.

=================================  ========  ================
Model bench at ff_cold             Before    After (two runs)
=================================  ========  ================
chain of runs, CPU (s)             613       132, 139
chain of runs, wall (s)            638       135, 143
bench, wall (s)                    810       270, 514
other ngspice processes, mean      5.3       5.0, 6.1
=================================  ========  ================

The chain is the longest sequence of runs that wait on each other, each counted by its analysis time
(CPU) or its elapsed time (wall), with the loop model and the cold start in the wall figure. Before the
change the ring runs of a measurement ran one after another, and all of them count. The chain is now set
by the jitter estimate of M = 16: the band search, its lock point and its impulse-sensitivity run of
about 80 s. The model bench yields every core to the other benches, so on a shared machine its wall time
is longer than its chain; these runs shared the machine with ring bench runs of other work. The lock
bench measures its rings through the same code, so its ring runs of one measurement also go together.

Sign-off run time
-----------------

That CI check run took 1,249 s (20.8 minutes) from its start to its end and ended SIGNOFF OPEN, with
only the three rows of the controller's flow open; `signoff run` took 1,207 s of its spec group. Its
ngspice runs add up to 7,956 CPU-seconds (132.6 CPU-minutes). Both are within the plan's 45 minutes and
280 CPU-minutes; the faults were not built then and had the remaining 147 CPU-minutes (the run with
them is given at the end of this page). Every figure of that run equals the sign-off run of commit e961a72 (``make signoff`` on a
clean clone), whose circuits and benches are the same.

Bench runs ended (minutes from the start of `signoff run`, from the times of their files): ring 4.3,
4.2 and 5.0; pump 0.9, 0.5 and 4.3; divider 3.1, 2.5 and 4.9; phases 4.7, 5.1 and 5.4; model 15.0, 16.8
and 20.1; lock 15.8, 13.7 and 18.9; logic 6.6 (tt, ss_hot and ff_cold in that order). The model bench at
ff_cold still sets the end; it now runs the jitter estimates of its two modes and the divider and output
path side by side, so its tail is shorter.

With every wire load doubled, `make -j6 wireload` (every bench but the logic bench, at the three
corners) took 29.8 minutes on a clean clone of commit 4cb6d7f (2026-12-22), beside a `make signoff` run
on the same machine, which took 29.5 minutes itself; the two together kept all 8 cores busy.

Runs of the whole `.ci/run`, each on a fresh clone with an empty HOME, machine otherwise idle:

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
224251f      20.8      132.6       the divider mended for doubled wire loads, the model bench's
                                   jitter runs side by side, a new machine (see above); the
                                   table above is this run
02d8655      32.0      123.5       the controller's flow bench and the three planted faults
2139e0d      23.7      156.8       the model bench's parts side by side (section above); spec
                                   group 1,034 s, faults 358 s, SIGNOFF PASS
590ba3e      23.3      158.1       the relock path and the fourth fault, whose flow run sits in
                                   the faults group; spec group 992 s, faults 378 s, SIGNOFF PASS
22847ca      77.7      498.8       since 1e815ea (36.2 minutes, 240.3 CPU-minutes), the
                                   reference core with a triode share at 4.5 µA, the supply
                                   bench on the lock point's draw, decks repeated with gmin
                                   stepped or rshunt 1e11 where their operating point fails;
                                   spec group 3,162 s, faults 1,427 s, SIGNOFF PASS, on a
                                   machine that ran the same decks at about half the speed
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

With the controller's flow bench and the three planted faults (doc/faults.rst), the CI check run of
commit 02d8655 (fresh clone, empty HOME, machine otherwise idle, 2026-12-22) took 32 minutes and ended
SIGNOFF PASS: spec group 1,092 s, faults group 835 s. Its ngspice runs, faults included, add up to
123.5 CPU-minutes ("Total analysis time" summed over every ngspice.log that the run kept), within the
plan's 45 minutes and 280 CPU-minutes. The flow bench alone took 6.6 minutes and 10.3 CPU-minutes in an
earlier run beside other simulations (README, controller flow).

The CI check run of commit 2139e0d (fresh clone, empty HOME, machine otherwise idle, 2026-12-22) took
1,421 s (23.7 minutes) from the start of `.ci/run` to its end and ended SIGNOFF PASS: `make test` passed
949 cases, the spec group took 1,034 s and the faults group 358 s, against 1,082 s and 877 s in the last
run before the change. Every figure of the spec group equals the README's table. The spec group now ends
with the lock bench at ff_cold (17.2 minutes after the start of `signoff run`), while the model benches
ended at 12.1, 14.4 and 15.8 minutes (tt, ss_hot and ff_cold). In the faults group the model bench's rerun
for the pump fault, three corners side by side, no longer sets the length alone. The ngspice runs, faults
included, add up to 156.8 CPU-minutes (the "Total analysis time" of every ngspice.log the run kept),
more than the 123.5 of 02d8655 because every core is busy for more of the run and a busy core costs
more CPU a Newton iteration (section above); the decks are the same.

The CI check run of commit 590ba3e (fresh clone, empty HOME and a bare environment, machine otherwise
idle, 2026-12-22) took 1,398 s (23.3 minutes) and ended SIGNOFF PASS with 4 of 4 faults caught: `make
test` passed 949 cases, the spec group took 992 s and the faults group 378 s. The faults group now holds
a second flow run, for the router's pass limit, which took 369 s on its two threads beside the model
bench's rerun for the pump fault, so the group grew by 20 s. Every figure of the spec group equals the
README's table. The ngspice runs, faults included, add up to 158.1 CPU-minutes.

The CI check run of commit be92ef1 (fresh clone, empty HOME, machine otherwise idle, 2026-12-22) took
1,518 s (25.3 minutes) and ended SIGNOFF PASS with 4 of 4 faults caught: `make test` passed 977 cases,
the spec group took 1,072 s and the faults group 414 s. The logic bench, now with the bring-up's six
cases in two more Icarus simulations, took 183 s against 105 s. The ngspice runs, faults included, add
up to 166.7 CPU-minutes.

The CI check run of commit 87d6294 (fresh clone, empty HOME and a bare environment, machine otherwise
idle, 2026-12-23) took 1,521 s (25.3 minutes) and ended SIGNOFF PASS with 4 of 4 faults caught: `make
test` passed 1,043 cases, the spec group took 1,048 s and the faults group 445 s. The logic bench, now 33
cases in eight Icarus simulations that each hold a core as an ngspice run does, took 123 s in the spec
group. The ngspice.log files that the run kept add up to 158.8 CPU-minutes of analysis.

A second CI check run, of commit baceb52 (fresh clone with the shared folder beside it, empty HOME,
2026-12-23), took 1,699 s (28.3 minutes) and ended SIGNOFF PASS: the spec group 1,200 s and the faults
group 464 s, with every figure equal to the run of 87d6294. The logic bench took 201 s in it.

The CI check run of commit 1e815ea (fresh clone, empty HOME, 2026-12-23), the first on the ring's
regulated rail, took 2,172 s (36.2 minutes) on 8 cores and ended SIGNOFF PASS with 28 of 28 items and
4 of 4 faults caught. `make test` passed 1,098 cases, the spec group took 1,475 s and the faults group
668 s. The spec group gains the supply bench at the three corners and its three rows, and the logic
bench took 184 s in it. The ngspice.log files that the run kept add up to 240.3 CPU-minutes of analysis
(176.7 in the spec group), each counted by its last "Total analysis time". The lock bench at ff_cold
cost the most, 1,640 s, and the model bench 892 to 1,040 s a corner.

The supply bench, new with the regulated rail, runs the bias block and the ring regulator alone (the
operating point, the loop broken at three loads, two DC sweeps, the start-up from power-down and the
noise), then the ring's lock point of M = 20 on an ideal rail, runs of the whole chain from vdd to the
ring at vdd ± 10 mV (and at vdd itself until the change described below), the ring at vreg ± 10 mV and the
rejection's ac run. In the CI check run of
commit 1e815ea (2026-12-23) it cost 525, 431 and 450 s of ngspice analysis at tt, ss_hot and ff_cold (its
cpu_s, 8.8, 7.2 and 7.5 minutes), within the 60 minutes that signoff/mahclk.toml allows it. The three
chain runs, 200 ns each of the ring with the regulator's 100 pF and slow path settling under it, take
about three quarters of it.

Since then the chain at vdd itself is no longer run: the rejection's ac run takes the ring's draw from the
lock point on its ideal rail, and the model bench's own rejection runs (supply.rejection) no longer run a
chain at all, which takes one chain run a corner from the supply bench and one from each model bench run,
the fault run of pump_base_leg_half included.

The CI check run of commit 22847ca (fresh clone, empty HOME, 2026-12-23), on the reference core with its
triode share at 4.5 µA, took 4,662 s (77.7 minutes) on 8 cores and ended SIGNOFF PASS with 28 of 28 items
and 4 of 4 faults caught. `make test` passed 1,100 cases in 27.7 s, the spec group took 3,162 s and the
faults group 1,427 s. The ngspice.log files that the run kept add up to 498.8 CPU-minutes of analysis
(383.0 in the spec group), each counted by its last "Total analysis time". The run is over the plan's
45 minutes for `signoff run`, over the 30 minutes that CI aims at, and over the plan's 280 CPU-minutes.
Each bench's CPU at each corner is its cpu_s (the phases bench prints its own total instead), in seconds.

=======  ==========  ==========  ===========  ===============================================
Bench    tt (s)      ss_hot (s)  ff_cold (s)  Figure
=======  ==========  ==========  ===========  ===============================================
ring     1,090.8     1,067.2     1,079.2      cpu_s
supply   889.7       830.0       732.4        cpu_s
divider  638.6       613.5       715.1        cpu_s
pump     290.0       281.1       305.4        cpu_s
phases   254         255         263          the bench's own total of ngspice CPU, 24 runs
model    797.0       595.7       939.6        cpu_s, the block measurements and ring runs
model    903.4       997.9       934.3        jitter_cpu_s, the jitter estimate of both modes
lock     2,610.0     2,123.2     3,756.2      cpu_s
=======  ==========  ==========  ===========  ===============================================

The lock bench at ff_cold cost the most, with 1,496 s in its first settling run, 563 s in the second and
1,545 s in the transistor runs. Both of its settling runs found no operating point, even with gmin
stepped, and started from given voltages. The logic bench took 896 s of wall time in the spec group,
against 184 s in the run of 1e815ea.

The run took more than twice the 36.2 minutes of the run of 1e815ea, and its ngspice analysis came to
498.8 against 240.3 CPU-minutes. The blocks do not account for it. The ring bench at tt cost 1,010.7
CPU-s on the tree of commit 22c0732 (the blocks of 1e815ea) and 994.5 CPU-s on 22847ca, run side by side
by hand on the same machine the same evening, during the last 14 minutes of the CI run's faults group,
which until then had the machine to itself. The divider bench, whose circuits are unchanged since
224251f, cost 639, 614 and 715 s a corner in this run against 5.4, 5.1 and 5.2 minutes in the run of
224251f. The machine of this run therefore ran the same decks at about half the speed, and its run time
is a figure of that machine rather than of the design.

