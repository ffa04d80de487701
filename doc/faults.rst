Planted faults
==============

Each planted fault is a slip that a designer could make, kept as a patch in tests/faults/ and named by a
[[fault]] entry in signoff/mahclk.toml. `signoff run` applies the patch to a copy of the project, reruns
the one row that the entry names at every corner, and counts the fault as caught only if that row, met
on the design as it stands, fails on the copy. Each patch begins with lines that say it is a deliberate
test bug. The faults aim at the shortest bench that shows them, since each reruns its row three times.

=========================  ==================  ==============================================  =========================
Fault                      Row (bench)         Slip                                            Figure with the slip
=========================  ==================  ==============================================  =========================
pump_base_leg_half         crossover_low       the pump's source and sink base legs at half    5.57, 5.59 and 5.46 MHz
                           (model)             their width, so Icp = ILSB·(4 + trim)           (tt, ss_hot, ff_cold),
                                                                                               against 8.24, 8.07, 8.43
early_samples_up           lock_window         the early flag's sampler takes up in place of   2 wrong flags (fb
                           (pump)              dn as its data                                  leading by 300 ps and
                                                                                               1 ns) at each corner,
                                                                                               against 0
lock_difference_cleared    logic_bench         the lock detector clears its running            1 failed case
                           (logic)             difference in every flagged cycle after lock    (slip_then_step)
                                               too, as it may only in the first acquisition
router_passes_capped       flow_violations     the detailed router's pass limit                39 DRC violations,
                           (flow)              (DETAILED_ROUTE_END_ITERATION) left at 2 from   against 0
                                               a trial run
=========================  ==================  ==============================================  =========================

The figures with the slips come from `signoff sim` runs of the model and pump benches at the three
corners on clones of commit 2057848 with each patch applied (schematic, 2026-12-22), from the whole
logic bench on Icarus with the patch applied to a copy of commit dd61e3f (2026-12-23), and
from a `signoff sim` run of the flow bench on a clone of commit 06317d8 with its patch applied. The
figures without come from the sign-off run of commit e961a72, and for the flow from `make flow` on
commit 06317d8.

The base legs carry 8 of the 8 + trim units of the pump current. The controller sets the trim from the
ring's gain counted at two presets, which the slip does not touch, so the trim stays where it was and
every mode's crossover falls by (4 + trim)/(8 + trim), 0.6 to 0.78 over the trims used.

The lock detector's case drops one fb cycle in lock with vctrl held, so that the phase comes straight
back inside the window and only the running difference sees the slip. The slip gates the outputs and the
loop relocks with the difference one off its value at the first lock, which the new lock takes as its
own. Supply steps of 25 mV up and down then follow, each released. With the slip the first flagged cycle
of an excursion clears the difference, which no longer equals its value at lock, so the excursion is
taken for a slip and gates the outputs, and the case fails. The other 32 cases pass with the slip,
because after a first lock the difference stands at zero and clearing it changes nothing.

A slip that was tried and not kept: the down path's pass gates in the pump (the delay match of the
switch drive to the up side's inverters) left out, with the steering gates driven from dn and dnb
directly. It moved the static phase error at tt from 30.4 ps to 30.7 ps and the lock-window flags not
at all (pump bench at tt), so no row sees it. The pass gates match the switch edges, which
affect the charge a cycle far less than the pump's mismatch and the varactors' leakage.

The controller is the one block that is laid out, by the stock flow, so the layout slip is planted in
its flow settings. The detailed router clears the controller's routing in four passes, which leave 650,
59, 39 and 0 violations on the RTL of commit 06317d8. The passes are numbered from 0 and the limit names
the last one, so a limit of 2 stops the router after its third pass. The 39 violations left there
(end-of-line keep-outs and spacings, metal and cut spacings, and three shorts) reach the route log and
the DRC report. Placement, the clock tree and the timing repair run as before, so the slacks and the
cell count equal those without the slip. On the RTL of commit a18e5ed the same slip left 22
violations.

Two other layout slips were tried and not kept. A pass limit of 3 still lets the fourth pass run. A
placement density of 0.90 in place of 0.60 routed clean in four passes and raised both slacks. The hold
and setup rows are hard to reach from the flow settings: before any repair the worst hold slack is
-2.58 ps, so a wrong hold margin or a dropped repair step fails by a few picoseconds at most, and setup
has 280 ps to spare (flow bench runs on clones of a18e5ed, 2026-12-22).
