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

The CPU time of each bench at one corner, measured by the benches' own runs at tt, ss_hot and ff_cold,
against the plan's table. The benches run their ngspice processes in parallel, so the wall time is shorter
where cores are free. signoff runs the three corners of every bench at the same time.

=========  ==============  ===========================  =======================================
Bench      Plan (CPU)      Measured CPU a corner        Note
=========  ==============  ===========================  =======================================
ring       4 min           29 to 65 min                 192 ring runs of 20 cycles
divider    3 min           25 to 42 min                 23 runs, three fb cycles each at S = 0..8
pump       2 min           6 to 7 min
phases     3 min           7 to 9 min                   24 runs, 20 of them mismatch seeds
lock       25 min          47 to 67 min                 band search and curve, run A, then the
                                                        settling run (712 to 835 s) beside run B;
                                                        runs A and B together 1,795 to 2,906 s
=========  ==============  ===========================  =======================================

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
