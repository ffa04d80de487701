Controller
==========

The controller brings the loop up and watches it. It powers the bias, searches the ring's band,
measures the ring's gain and trims the pump current from it, closes the loop, detects lock, and
starts the tracker. When the loop slips a cycle or drifts out of the lock window with the reference
present, it gates the outputs and waits for lock again on the band and trim it has, and it
calibrates again only when that fails or when the reference is lost. A short phase excursion
without a slip (a supply step inside the specification's range, for example) is only reported. A
loop that does not lock within a bounded time is calibrated once more and then left with the
outputs gated. It is synthesisable SystemVerilog in rtl/, clocked by the reference, with an APB3
register port on the same clock.

=====================  ============================================================================
File                   Contents
=====================  ============================================================================
mahclk_ctrl.sv         top level: reset synchronisers, reference marker, output gating
mahclk_seq.sv          sequencer, band search, gain measurement and trim
mahclk_lock.sv         lock detection, slips, drifts and phase excursions
mahclk_fb.sv           fb domain: Gray-coded fb count and the loss-of-reference watchdog
mahclk_regs.sv         APB3 register block
mahclk_sync.sv         two-flop synchroniser
mahclk_reset_sync.sv   reset synchroniser
=====================  ============================================================================

Ports
-----

``force`` and ``ref`` are SystemVerilog keywords, so the pins that drive the filter's preset
switch and take the reference are named ``force_en`` and ``refclk``. They connect to ``force``
and ``ref`` of the analog top.

===========  =====  ========================================================================
Port         Dir    Meaning
===========  =====  ========================================================================
refclk       in     250 MHz reference, also the APB clock
fbclk        in     divided ring (fb)
rst_n        in     reset, asserted low, asynchronous
early, late  in     phase outside the lock window, from the detector
cnt[11:0]    in     calibration count, static once cnt_en has fallen
psel ...     APB    psel, penable, pwrite, paddr[4:0], pwdata[31:0] in; prdata[31:0], pready,
                    pslverr out
band[5:0]    out    band code, 1 adds bank capacitance
trim[3:0]    out    pump trim, Icp = ILSB·(8 + trim)
s[3:0]       out    swallow count 0 to 8, M = 16 + s
post[1:0]    out    post-divider: 0 /2, 1 /3, 2 /4
pump_en      out    pump enabled (loop closed)
force_en     out    vctrl held at the preset selected by vsel
vsel[1:0]    out    0 VLO, 1 VMID, 2 VHI, 3 the gain tap above VMID
track_en     out    tracker integrating
track_pre    out    tracker held at its preset
cnt_en       out    calibration window
cnt_clr      out    counter clear
out_en       out    output phases enabled
pd           out    analog power-down
ref_lost     out    reference lost
===========  =====  ========================================================================

Clocks and reset
----------------

Every flop is reset asynchronously. Reset is released through a two-flop synchroniser in each
domain, so the fb domain stays in reset, with every output defined, while fb does not run. The
sequencer, lock detector and registers are clocked on the rising edge of refclk, the fb count
and the watchdog on the rising edge of fbclk. The reference marker and the two samplers of the
fb count use the falling edge of refclk, 2 ns from the locked edges.

The clock-domain crossings are these.

===============================  ==============  ==============================================
Signal                           From, to        Scheme
===============================  ==============  ==============================================
fb count, 4-bit Gray             fb, ref         two flops on the falling edge of refclk
reference marker                 ref, fb         two flops on fbclk, one bit
lost acknowledge                 ref, fb         two flops on fbclk, one bit
lost                             fb, ref         two flops on refclk, one bit
lost                             fb, outputs     asynchronous gate of pump_en, track_en, out_en
                                                 and the locked status bit
early, late                      detector, ref   two flops on refclk
cnt[11:0]                        counter, ref    read four cycles after cnt_en falls
===============================  ==============  ==============================================

Sequence
--------

The sequencer starts as soon as reset is released, since CTRL.enable resets high. Each state
sets the analog controls from registered flops, so none can glitch.

==========  ========================  =============================================================
State       Length (ref cycles)       Controls and action
==========  ========================  =============================================================
OFF         while enable is low       pd high, counter cleared
BIAS        256                       pd low, vctrl forced to VMID, tracker at its preset, while the
                                      reference, the ladder and the ring regulator settle
PRESET      32                        as BIAS; the restart point of every recalibration
SEARCH      6 counts of 42            band search at VMID
PICK        1                         the nearer of the final code and its slower neighbour
ZERO        one count                 band 0 at VMID, only when every trial was too slow
END_LOW/HI  2 counts of 70            VLO and VHI counts of code 0 or 63
GAIN        counts of 266 and 294     counts at VMID and at the gain tap
TRIM        16                        trim computed, one code a cycle
CLOSE       32                        vctrl back to VMID
ACQUIRE     until lock, 4096 at most  force released, pump on, tracker preset released; also the
                                      relock after a loss of lock, with the tracker held
LOCKED      until a slip or a drift   out_en high, track_en high when CTRL.tracking is set
FAIL        until restart             search_fail, outputs gated, vctrl held at VMID
LOST        while ref_lost            pump off, vctrl and vtrack hold, outputs gated
NO_LOCK     until restart             acquire_fail, outputs gated, vctrl held at VMID
==========  ========================  =============================================================

A count settles for 4 cycles after a band change or 32 after a preset change, clears the counter for
2 cycles, counts for the window, and takes cnt at the fourth reference edge after cnt_en has fallen,
which leaves the ripple counter time to settle. A count that follows an end-code check settles for
32 cycles, because vsel returns from VHI. From reset to lock the sequence takes about 1,150 cycles up to
the loop's closing plus the acquisition and at least one 64-cycle block of lock detection. It took
5.123 µs in the slowest mode at tt on the model (logic bench, the CI check run of commit 22847ca
(2026-12-23)).

BIAS_CYCLES is 256 (1.024 µs). The ring runs from a regulated rail, and from the release of pd the bias
block's reference core, its regulated ladder and then the ring regulator, behind its reference filter,
must start before the ring runs at its own speed. The rail comes within 1 % of its level 0.35 to 0.91 µs
after pd falls at the three corners (supply bench, schematic, the CI check run of commit 22847ca
(2026-12-23)), so the band search, which starts after BIAS and PRESET, counts the ring on its settled
rail. With the earlier 64 cycles (256 ns) it would count a ring whose rail was still rising. PRESET, the
restart point of every recalibration, keeps its 32 cycles, because the bias stays powered through a
restart.

Band search
-----------

The counter counts prescaler pulses, eight per fb cycle, so a window of W reference cycles gives
8·W·(ring / M) / fref, exactly 8·W with the ring at M·fref. The search window is 32 cycles and the
target 256. The search tries each bit from the top (code 32 first), and a count above the target
keeps the bit under test, since a set bit adds capacitance and slows the ring. The search ends on
the fastest code c whose count is above the target, and both c and c + 1 have been counted on the
way: c as the last trial kept and c + 1 as the last trial dropped. The nearer of the two to the
target is kept (c on a tie). Band 0 is counted once more when every trial was too slow.

A final code of 0 or 63 is counted again at VLO and VHI and kept only when the target lies
between those two counts. Otherwise search_fail is set and the controller stays in FAIL, with the
pump off and the outputs gated, until a restart or a MODE write.

Gain trim
---------

The gain is counted over 256 cycles at VMID (vsel 1) and at the gain tap above it (vsel 3). The
difference Δc is proportional to Kv/M, and the trim is the code 0 to 15 for which (8 + trim)·Δc is
nearest the TARGET constant, the lower code on a tie. The constant is 2π·fc·8·W·ΔV / (fref·ILSB·R1) for
the set crossover fc = 8.9 MHz, the tap step ΔV and the pump's ILSB·R1. ΔV and ILSB·R1 are both shares of
the bias block's regulated top, so one value serves every corner. Its reset value is the parameter
TRIM_TARGET, 596 (``mahclk.loop.trim_target``). The gain tap lies 0.06 of the top above VMID and ILSB·R1
is 0.046 of the top (rref 16.3 kΩ), the same ratio as the tap step of 0.05·vdd and ILSB·R1 of 0.0385·vdd
that the constant was set for when both were shares of vdd, so the constant was kept.

Lock detection
--------------

Lock is judged on two signals that mean different things. The detector's early and late flags,
retimed by two flops, mark a reference cycle that lay outside the lock window (a flagged cycle).
The running difference of reference and fb edges shows whether the loop has slipped a cycle. Each
reference cycle adds one to it and subtracts the fb cycles counted since the last one, read from
the Gray count sampled on the falling edge of ref, and it is held within ±15. mahclk_lock has
these parameters.

=============  =====  ==================================================================
Parameter      Value  Meaning
=============  =====  ==================================================================
LOCK_CYCLES    64     length of an acquisition block, in reference cycles
INSIDE_CYCLES  33     cycles inside the window that a block needs for lock (more than half)
LEAN_CYCLES    16     largest difference between early and late cycles in a block for lock
DRIFT_CYCLES   32     flagged cycles in a row, in lock, that drop lock without a slip
=============  =====  ==================================================================

Lock is asserted at the end of a block of LOCK_CYCLES reference cycles in which the difference
never moved, at least INSIDE_CYCLES cycles lay inside the window, and the cycles flagged early and
those flagged late differ by at most LEAN_CYCLES. A change of the difference starts a new block at
once, and a block that ends without meeting the other two is followed by a new one.

The share inside is set by supply ripple. With the ring on vdd, ripple of ±17 mV at 5 MHz kept 43 % of
the cycles outside the window on the tt plant at M = 16, the worst of the corners and modes
(supply_ripple, logic bench of commit 0551b4c), so a rule of most cycles inside must accept a block with
37 inside on average and fewer in some. On the regulated rail the same ripple leaves every cycle inside
(the CI check run of commit 22847ca (2026-12-23)), and the rule keeps its margin for disturbances that
the regulator does not reject. A frequency error walks the phase out of the window on one side only,
while ripple flags both sides in turn, and the lean rule uses that. A loop 0.1 % fast walks 4 ps a cycle
and, after each time its fb edge passes the sampling edge, spends about 32 cycles inside and the rest of
a block early (frequency_offset). A walk slow enough to cross the whole window within one block (257 ps
at tt, 64 cycles at 0.1 %) can still be taken for lock. The drift rule below then gates it within
DRIFT_CYCLES of leaving the window.

During the first acquisition after the loop closes, the difference is cleared in every flagged
cycle. Without this, a loop that closes with fb more than half a reference cycle late (or that
slips one cycle during acquisition) pulls its fb edge across the sampling edge and holds the
difference at -1 for good, so lock is never asserted. From the first lock on, the difference is
kept through every relock until the sequencer opens the loop again (any state but ACQUIRE and
LOCKED). A loop that slips again while it relocks therefore cannot relock until it has stopped
slipping.

In lock each cycle is judged against the value that the difference had when lock was last
asserted.

==========  ===================================================  ===============================
Event       Condition in lock                                    Action
==========  ===================================================  ===============================
slip        the difference differs from its value at lock        lock dropped, relock (below)
drift       DRIFT_CYCLES flagged cycles in a row without a slip  lock dropped, as for a slip
excursion   a flagged cycle without a slip or a drift            excursion set, nothing else
==========  ===================================================  ===============================

A slip is a missing reference edge, an extra or missing fb edge, or a loop that has lost its
phase. When lock is dropped, out_en and track_en fall, an unlock pulse sets the sticky unlock bit
in STATUS, and the sequencer relocks on the band and trim it has. The new lock takes the
difference as it then stands, so one slip is counted once and a later excursion is not taken for a
slip.

An excursion does not gate the outputs, start a relock or count toward RELOCK_HOLD. A supply step or
ripple inside the ±5 % range moves the ring by its pushing times the step, and the phase can leave the
window for some cycles without a slip. DRIFT_CYCLES lies above the longest excursion that a step inside
the range made with the ring on vdd (22 cycles for 35 mV at tt, M = 16), and on the regulated rail the
same step leaves every cycle inside. A loop whose control voltage is stuck with fb 0.1 % fast walks out
of the window and is gated about 32 cycles later. Without the drift rule it would run a wrong clock until
its fb edge reached the sampling edge, 2 ns away, and moved the difference. With the two retiming flops
and the registered outputs, a drift gates out_en at the 34th reference edge (DRIFT_CYCLES + 2) after the
first edge at which early or late is high.

The logic bench moves the plant's ring by each corner's supply pushing at the M = 20 lock point times the
supply change. The pushing is that of the ring on its regulated rail through bias, regulator and ring
(-0.021, -0.189 and -0.0032 MHz/mV at tt, ss_hot and ff_cold, PUSHING_MHZ_PER_MV in mahclk/logic_tb.py,
supply bench runs by hand on the reference core with its triode share, schematic, 2026-12-23), and the
rest of each plant is measured on the present blocks (see Logic bench). A ±35 mV step now leaves every
cycle inside the window, and the results below give the margins. With the ring's pushing on vdd (-2.01,
-1.72 and -2.32 MHz/mV) the same step kept the detector outside for at most 22 cycles (tt, M = 16).

Relock
------

A loss of lock with the reference present leaves the band and trim as they were, since neither
depends on the phase. One missing reference edge, for example, moves the difference by one, which
is a slip, and puts the phase detector an edge behind the divider, so dn stays high for most of
each cycle until the loop has slipped fb back by one cycle. The sequencer therefore goes from
LOCKED straight to ACQUIRE. The pump stays on, vctrl is not forced, and the tracker holds vtrack
where it was, so the loop pulls itself back from where it stood. ACQUIRE's bound and block rule are
those of a cold start, except that the difference is kept, and out_en stays low from the unlock
until the new lock.

=====================================  ===============  =========================================
Event in lock                          Next state       Then
=====================================  ===============  =========================================
excursion                              LOCKED           excursion set, outputs kept
slip or drift, reference present       ACQUIRE          band, trim and vtrack kept
slip or drift within RELOCK_HOLD       PRESET           full calibration
cycles of a relock's lock
relock misses ACQUIRE's bound          PRESET           full calibration, one attempt left
reference lost                         LOST             PRESET when it returns
MODE write or CTRL.restart             PRESET           full calibration
=====================================  ===============  =========================================

RELOCK_HOLD is 4096 reference cycles (16.4 µs). A loop that loses lock again within that time of a
relock is calibrated from the start, because repeated losses suggest that the band or trim no
longer suits the ring rather than a disturbance of the reference. An excursion does not count
toward it. The relock counts as the first attempt, so a relock that misses the bound is followed by
one full calibration, and a miss there ends in NO_LOCK with acquire_fail.

On the measured plants that mahclk/params then held a missing reference edge gives lock again 0.468 µs
after the edge at tt, 0.464 µs at ss_hot and 0.432 µs at ff_cold, the same at each of the watchdog
marker's four phases, and out_en is low for 0.436, 0.432 and 0.400 µs of that. A full calibration from
the same unlock took 3.908 µs at tt (logic bench, model, run of commit 06317d8 of 2026-12-22, with the
earlier lock rule). With the present rule the missing edge is a slip and gates at once, and lock comes
back at most 0.548 µs after the edge over the three plants and the four marker phases, with out_en low
for 0.528 µs of that (logic bench of commit 0551b4c, model).

Acquisition bound
-----------------

ACQUIRE lasts at most ACQUIRE_CYCLES, 4096 reference cycles (16.4 µs), counted by a 12-bit down-counter
that is loaded as the loop closes. This is nearly four times the slowest cold start of the model bench
with the calibration included when the bound was set, 4.37 µs or about 1,100 cycles at ss_hot (model, CI
check run of commit b1c345f), and still more than three times the 5.12 µs of the present controller with
its longer bias-settle state (the CI check run of commit 22847ca (2026-12-23)), so a loop that acquires
slowly is not cut short. A loop that can never meet the lock rule, because its pump delivers nothing or
its band has landed beyond the fine range, would otherwise wait in ACQUIRE for good with no status bit.

When the bound runs out for the first time, the sequencer clears calibrated and returns to
PRESET, and the band search, gain count and trim run again. When the
second ACQUIRE also runs out, the sequencer enters NO_LOCK and stays there. NO_LOCK holds the
same safe state as FAIL. The pump is off, the preset switch holds vctrl at VMID, the tracker is
held at its preset, out_en is low and the bias stays powered. The band and trim of the last
calibration are kept, so BAND, TRIM and COUNT can still be read, and calibrated stays high.

The acquire_fail bit in STATUS is set while the sequencer is in NO_LOCK and stays set after it
has left, until a one is written to it. A write of one while the sequencer is still in NO_LOCK
has no effect. NO_LOCK is left by a write of CTRL.restart or of MODE, which calibrates again from
PRESET with two attempts, by a loss of the reference (through LOST), or by clearing CTRL.enable.
A lock, a restart, a loss of the reference and a low enable all clear the record of the first
miss, so only the ACQUIRE that directly follows a miss can end in NO_LOCK.

Watchdog
--------

The reference marker toggles on the falling edge of ref once every fourth reference cycle. A
marker that toggled every cycle would alias with fb near 125 MHz (half the reference), which a
ring near 3.0 GHz at M = 24 reaches during the band search, and ref_lost would rise with the
reference present. In lock the marker changes every four fb cycles.

The fb domain counts fb cycles since the marker last changed and sets lost after 16. lost drives
the ref_lost pin and clears pump_en (vctrl holds), track_en (the tracker holds), out_en and the
locked status bit without a clock, because the reference domain stops with the reference. The
register port stops too, so an APB access that never completes means no reference. lost clears
only after the reference domain has acknowledged it and the marker has moved again, so a returning
reference always leaves the sticky ref_lost bit in STATUS and a pass through LOST, from which the
sequencer restarts at PRESET.

Restarts
--------

A write of CTRL.restart, a MODE write, the return of the reference, the first miss of the acquisition
bound and a loss of lock within RELOCK_HOLD cycles of a relock all restart calibration at PRESET, with
the outputs gated and the tracker preset. A restart also leaves FAIL and NO_LOCK. A restart during OFF or
BIAS changes nothing, since the search that follows the bias takes the new settings, and the bias keeps
its 256 cycles. Clearing CTRL.enable returns to OFF at once.

Registers
---------

Addresses are byte addresses on paddr[4:0]. Every access completes without wait states, and an
access to 0x1C ends with pslverr.

=======  =======  ==============================================  ========  =========================
Address  Name     Fields                                          Reset     Access
=======  =======  ==============================================  ========  =========================
0x00     CTRL     [0] enable, [1] restart, [2] manual band,       0x11      RW, restart reads 0
                  [3] manual trim, [4] tracking
0x04     MODE     [3:0] s (0 to 8), [5:4] post (0 to 2)           0x08      RW, a write restarts
0x08     BAND     [5:0] band in use                               0x20      R, a write sets the manual band
0x0C     TRIM     [3:0] trim in use                               0x8       R, a write sets the manual trim
0x10     STATUS   [0] locked, [1] calibrated, [2] search_fail,    0         R, [3] to [6] W1C
                  [3] ref_lost, [4] unlock, [5] acquire_fail,
                  [6] excursion, [12:8] state
0x14     COUNT    [11:0] search count of the band kept,           0         R
                  [27:16] gain count difference Δc
0x18     TARGET   [15:0] trim constant, [19:16] search window,    0x850254  RW
                  [23:20] gain window, both as log2 of cycles
=======  =======  ==============================================  ========  =========================

Values of s above 8 are written as 8, and a post code of 3 as 2. Windows above 256 cycles are
used as 256, since the counter has 12 bits, and the search target is 8 times the search window.
The trim constant scales with the gain window, so both are written together. With manual band
set the search is left out and the BAND value is used; with manual trim the gain measurement is
left out and the TRIM value is used. The state field reads 0 OFF, 1 BIAS, 2 PRESET, 3 SEARCH,
4 PICK, 5 ZERO, 6 and 7 END_LOW and END_HIGH, 8 and 9 the two gain counts, 10 TRIM, 11 CLOSE,
12 ACQUIRE, 13 LOCKED, 14 FAIL, 15 LOST and 16 NO_LOCK. ref_lost, unlock, acquire_fail and
excursion are sticky. unlock records a slip or a drift, and excursion a flagged cycle in lock that
was neither. A sticky bit is set again at once while its cause lasts, so a write of one clears it
only once the cause has gone.

Logic bench
-----------

``python3 -m mahclk.logic`` (bench ``logic``) builds the controller with Icarus through cocotb and
runs the cases below against the plant (mahclk/plant.py), which closes the loop around the
per-cycle loop model (``mahclk.loop.CycleLoop``). Every cycle of the plant starts at a reference
edge. The plant drives fb as a clock whose edges come from the model's ring phase, so its period
follows the band, vctrl and the tracker (at 125 MHz fb has an edge every other reference cycle),
the early and late flags, and the calibration counter, which reads unknown while it counts. The
controller's outputs are read every cycle, and one that is unknown stops the case. Every wait is
bounded by a count of reference cycles. The cases run in four Icarus simulations side by side and
took 11 to 13 s each on the shared machine (cocotb's real time, run of commit 06317d8 of
2026-12-22 on the measured parameters). Two more simulations run the bring-up program against the
same plant, and doc/bringup.rst gives those cases.

The parameters come from mahclk/params/<corner>.json. ``python3 -m mahclk.params copy`` writes
them from a model bench run (build/signoff/mahclk.sim.model), with the run named in the file.
Before the model bench had run they were generated by ``python3 -m mahclk.params nominal`` from
the plan's nominal values and the first-cut figures of the README, and the ``source`` field says
which kind a file holds. The results below are given on both.

The committed parameters come from a model bench run (``signoff sim signoff/mahclk.toml model``) at tt,
ss_hot and ff_cold on the present blocks, with the ring on its regulated rail, on a clean tree of commit
6520adb (2026-12-23). They were copied one commit later, so the files name commit 90425e8, which adds only
the phases bench's pair-delay measure; the model bench of both is that of 22847ca. Before that they came from the model bench
runs of the sign-off run of commit e961a72 (2026-12-22), on the blocks before the regulated rail. The
plant's supply pushing is PUSHING_MHZ_PER_MV in mahclk/logic_tb.py, the supply bench's DC pushing
through bias, regulator and ring (-0.021, -0.189 and -0.0032 MHz/mV at tt, ss_hot and ff_cold, runs by
hand on the reference core with its triode share, schematic, 2026-12-23). The CI check run of commit
22847ca measured -0.022, -0.19 and -0.0037 MHz/mV.

=====================  ========================================================================
Case                   Expected
=====================  ========================================================================
reset_fb_stopped       no output bit unknown during or after reset with fb stopped
cold_start_phases      M = 24, fb's first edge after closing 0.5 to 3.5 ns after the reference
                       edge or 0.5 to 3.5 ns ahead of the next: lock within 8 µs at each
cold_start_modes       every M: lock within 8 µs, the band nearest the target within two counts,
                       the trim within one code of the plant's own counts, lock no sooner than 65
                       cycles after closing
cycle_slip             fb drops a cycle 24 cycles after closing: lock asserted after the slip
lead_after_lock        fb 1 ns early for two cycles keeps lock and sets excursion; held early,
                       a drift: out_en falls at the 34th edge after early, unlock in STATUS,
                       track_en low
slip_after_lock        fb drops a whole cycle in lock with vctrl held, flagged for fewer than
                       four cycles: the one slip gates out_en, unlock in STATUS, relock with
                       band and trim kept and no counting window
slip_then_step         a slip flagged for fewer than four cycles gates and relocks, then
                       steps of +25 and -25 mV, each released, and fb 1 ns early for two
                       cycles: out_en stays high, no unlock, excursion set exactly when a cycle
                       lay outside, and set by the lead. On the regulated rail the steps leave
                       every cycle inside, so the lead makes the excursion
supply_step_locked     steps of +35 and -35 mV in lock at M = 16 and 24 on each corner's
                       plant, the ring moved by that corner's measured pushing times the step:
                       out_en never falls, band and trim kept, excursion set exactly when a
                       cycle lay outside
supply_step_release    a step of +35 or -35 mV and its release 1 µs later, M = 16 and 24 on
                       each corner's plant: out_en never falls, the loop is not opened
supply_ripple          ±17 mV at 5 MHz (±8 mV at ff_cold) at M = 16 and 24 on each corner's
                       plant, in lock and from a cold start: lock reached and held, never
                       NO_LOCK
supply_margin          steps of 35 to 200 mV up and down and 5 MHz ripple of 17 to 70 mV at
                       M = 16 and 24 on each corner's plant, each series ended by the first
                       size that gates out_en: at least ±35 mV and the corner's ripple held
stuck_control_drift    vctrl stuck in lock with fb 0.1 % and 1 % fast: out_en falls at the
                       34th edge after the first flagged cycle; while the fault lasts, out_en
                       is never high for more than 98 cycles (LOCK_CYCLES + 34), and a second
                       enable is followed by a full calibration
reference_edge\_       one reference edge missing in lock, on each corner's plant at each of
missing                the marker's four phases: lock again with no counting window, no
                       tracker preset, band and trim unchanged and ref_lost low, then LOCKED
                       with unlock in STATUS
reference_edges\_      missing edges at tt 200 cycles after lock, RELOCK_HOLD + 100 cycles after
repeated               the relock, 200 cycles after that relock and 200 cycles after the lock
                       that follows: relock, relock, full calibration, relock
relock_bound           a missing edge with the pump's currents crossed: the relock holds the
                       loop closed 4096 cycles with no search, then PRESET with calibrated clear,
                       a full calibration, and NO_LOCK with acquire_fail and calibrated
fb_alias               ref_lost stays low with fb at 62.5, 125, 125.5 and 500 MHz, and at
                       250 MHz with its edges on the reference's
reference_stop         reference stopped for 2 µs in lock, four times across the marker's phases,
                       twice with fb at 860 MHz: ref_lost within 40 cycles, pump_en, out_en and
                       track_en low, no bus access, ref_lost in STATUS, restart, lock
frequency_offset       fb 1 % and 0.1 % fast with vctrl stuck: lock never asserted
end_code_0, _63        band 0 reaching the target only above VMID, band 63 only below it: kept,
                       no search_fail, lock
search_fail_slow,      band 0 below the target at VHI, band 63 above it at VLO: search_fail,
_fast                  pump and outputs off
track_landing_low,     ss_hot, M = 16, lock landing 0.15·vdd below or above VMID: lock held for
_high                  20 µs after track_en rises, vctrl back within half the landing
mode_write_locked      MODE write in lock: outputs gated, tracker preset at once, lock at M = 16
                       with the right band and trim
restart_calibration    restart during the search: PRESET, 32 quiet cycles, search from code 32,
                       lock
acquire_bound          pump's up and down currents crossed, so vctrl runs to a rail: ACQUIRE
                       ends after 4096 cycles, a second calibration counts as many windows as
                       the first, the second ACQUIRE ends after 4096 cycles in NO_LOCK with
                       acquire_fail and calibrated set, pump off, vctrl at VMID, tracker preset
                       and out_en low, nothing more for 600 cycles. acquire_fail survives a
                       write of one in NO_LOCK and the restart, the mended loop locks, and a
                       write of one then clears the bit
=====================  ========================================================================

The pump's currents are crossed in acquire_bound rather than removed. With no pump, a ring that
closes near the target stays near it, and in a sweep of the plant alone fb stayed inside the
window for 64 cycles or more after 10 to 16 of 201 closings, enough to assert lock (failure note
"Dead pump that can lock").

The bench prints ``failures`` (rows logic_bench, 0 allowed) and ``unknown_outputs`` (row
logic_reset, 0 allowed), the slowest cold start over the modes as ``cold_start_us`` with its
``cold_start_m``, and the slowest relock after a missing edge as ``relock_us`` with the longest
time out_en was low as ``relock_gated_us``, and the bring-up's slowest start as ``bringup_start_us``
and its relock after the reference returns as ``bringup_relock_us`` (none has a row). It ends non-zero when Icarus or cocotb cannot run, and a case that does not run
counts as a failure.

Results
-------

Logic bench (``signoff sim signoff/mahclk.toml logic``), tt, model, runs of commit 06317d8 of 2026-12-22,
with the earlier lock rule (64 cycles in a row inside the window to lock, and four flagged cycles in a
row or a difference of ±2 to unlock) and a bias-settle state of 64 cycles. The measured column is the
parameter set then committed, copied from the model bench runs of commit e961a72, and the generated
column is the nominal set (``python3 -m mahclk.params nominal``) that served before the model bench ran,
kept for comparison. The relock figures cover the three corners' plants.

===========================================  ====================  ====================
Figure                                       Measured              Generated
===========================================  ====================  ====================
failures                                     0                     0
unknown_outputs                              0                     0
slowest cold start over the modes            4.30 µs at M = 23     4.33 µs at M = 16
slowest cold start over the closing phases   4.32 µs, M = 24       4.34 µs, M = 24
cold start with band 0 or 63 kept            5.09 µs, 4.93 µs      5.00 µs, 5.19 µs
relock after a missing reference edge        0.468 µs at most      0.568 µs at most
out_en low after a missing reference edge    0.436 µs at most      0.536 µs at most
second loss soon after a relock, to lock     3.91 µs               4.11 µs
relock after the reference returns           4.03 µs at most       4.05 µs at most
vctrl at lock, landing low and high          -99.8 mV, +98.8 mV    -100.3 mV, +99.1 mV
vctrl 20 µs after tracking starts            -36.5 mV, +37.4 mV    -18.2 mV, +19.2 mV
largest fb error while tracking              4.8 ps, 12.8 ps       28.2 ps, 23.7 ps
ACQUIRE before each miss, pump crossed       4096 cycles, twice    4096 cycles, twice
vctrl at the end of ACQUIRE, pump crossed    +356 mV (vdd)         +350 mV (vdd)
reset to acquire_fail, pump crossed          40.18 µs              40.18 µs
unlock to acquire_fail, pump crossed         36.34 µs              36.34 µs
lock after the restart, pump mended          4.02 µs               4.07 µs
===========================================  ====================  ====================

On the first measured sets the tracker's degeneration was 20 MΩ, and track_landing_low and
track_landing_high failed: vctrl came back only to -50.1 and +50.9 mV in 20 µs (failure note
"Tracker landing on measured parameters").

The present lock rule gave these figures with a bias-settle state of 64 cycles and the ring's pushing on
vdd (logic bench of commit 0551b4c, tt, ss_hot and ff_cold plants then in mahclk/params, from e961a72,
model, 2026-12-23). Every case passed, 33 in all.

=====================================================  =============================================
Figure                                                 Measured
=====================================================  =============================================
cycles outside the window after a ±35 mV step          22 (tt, M = 16), 0 to 21 elsewhere
(supply_step_locked)
largest step held, every corner and M = 16 and 24      ±50 mV (tt and ss_hot at M = 16; 70 to
(supply_margin)                                        140 mV elsewhere)
largest 5 MHz ripple held (supply_margin)              ±50 mV (ff_cold, M = 16; 70 mV elsewhere)
cycles outside the window under the range's ripple     43 % (tt, M = 16), 0 elsewhere
(supply_ripple)
cold start under that ripple (supply_ripple)           4.355 µs at most, as without ripple
vctrl stuck, fb 0.1 % fast: stuck to flagged, to       56, 90 cycles; enabled again once, for 32
out_en low (stuck_control_drift)                       cycles
vctrl stuck, fb 1 % fast                               5, 39 cycles; not enabled again
one slip: out_en low, lock again (slip_after_lock)     5 cycles, 0.276 µs
missing reference edge, lock again (worst corner)      0.548 µs, out_en low 0.528 µs
cold start, slowest M (cold_start_modes)               4.355 µs
=====================================================  =============================================

The largest step and ripple are the largest of the sizes tried (35, 50, 70, 100, 140 and 200 mV;
17, 25, 35, 50 and 70 mV) that kept out_en high, so the true limits lie between that size and the
next. They are properties of the loop model with the measured pushing, not of a transistor run.

The present RTL, with its bias-settle state of 256 cycles, and the plants of the present blocks with the
regulated rail's pushing give these figures (logic bench of the CI check run of commit 22847ca
(2026-12-23), tt, ss_hot and ff_cold plants of mahclk/params, model). 33 of 33 cases passed.

===================================================  =========================================
Figure                                               Measured
===================================================  =========================================
cycles outside the window after a ±35 mV step        0 on every plant and mode
(supply_step_locked)
largest step held, every corner and M = 16 and 24    ±200 mV, the largest tried
(supply_margin)
largest 5 MHz ripple held (supply_margin)            ±70 mV, the largest tried
cycles outside the window under the range's ripple   none
(supply_ripple)
cold start under that ripple (supply_ripple)         5.123 µs at most
vctrl stuck, fb 0.1 % fast: stuck to flagged, to     36, 70 cycles, not enabled again
out_en low (stuck_control_drift)
vctrl stuck, fb 1 % fast                             5, 39 cycles, not enabled again
one slip: out_en low, lock again (slip_after_lock)   5 cycles, 0.276 µs
missing reference edge, lock again (worst corner)    0.548 µs, out_en low 0.528 µs
cold start, slowest M (cold_start_modes)             5.123 µs at M = 18
cold start with band 0 or 63 kept (end_code_0,       5.967 µs, 5.795 µs
end_code_63)
reset to acquire_fail, pump crossed (acquire_bound)  40.95 µs
===================================================  =========================================

The slowest cold start, the time to acquire_fail and the cold starts with band 0 or 63 kept are each 192
reference cycles (0.768 µs) longer than with the bias-settle state of 64 cycles on the earlier plants
(4.355, 40.18, 5.199 and 5.027 µs), and the relock figures, which start in LOCKED and never pass through
BIAS, are unchanged. With fb 0.1 % fast the stuck control voltage was flagged after 36 cycles and gated
after 70, against 56 and 90 on the earlier plants, and out_en did not rise again while the fault lasted.
slip_then_step's lead of fb put 3 cycles outside and set the excursion bit, while its supply steps left
every cycle inside. The supply figures are of the model with the regulated rail's pushing and the plants
measured on the present blocks. The plant moves the ring linearly with the supply and knows nothing of
the regulator's headroom (about 100 mV at ss_hot, doc/datasheet.rst, Supply rejection), so a step down
larger than that is held by the model but would take the regulator into dropout.

Synthesis
---------

Icarus (``iverilog -g2012``) and Yosys with read_slang both read the RTL. A Yosys synthesis to a
generic netlist (``read_slang rtl/*.sv --top mahclk_ctrl; synth -top mahclk_ctrl; check -assert``,
commit 06317d8, 2026-12-22) gives 2199 cells, 254 of them flip-flops, with no latch and no check
failure. The design holds no initial block.

Layout flow
-----------

The controller is laid out on the ASAP7 cells by the stock OpenROAD flow (ORFS at $FLOW_HOME) from
flow/config.mk and flow/constraint.sdc. Yosys reads ``rtl/*.sv`` through its slang frontend and maps
them to the slow corner's cells, and the flow repairs timing at the slow and the fast corner with a
hold margin of 20 ps. The repair after the clock tree runs in flow/post_cts.tcl, which reads the
SDC again with the tree built, so that the port delays count from the tree's mean arrival. The core
is placed at 40 % utilisation and a placement density of 0.60. The constraints are these, and the
crossings are those listed under Clocks and reset.

==========================================  =====================================================
Path                                        Constraint
==========================================  =====================================================
refclk                                      250 MHz
fbclk                                       1590 ps, the fastest measured rate of the ring on
                                            vdd (10.06 GHz, ring bench at ff_cold) over 16,
                                            above that of the ring on its regulated rail
APB and control ports                       a quarter of the reference period outside
clock crossings and asynchronous inputs     one fb period at the synchroniser, no hold check
lost to pump_en, track_en, out_en,          one fb period at those outputs, since lost gates them
ref_lost and the STATUS locked bit          without a clock
cnt[11:0]                                   one reference period
==========================================  =====================================================

The flow bench (``python3 -m mahclk.flow``, bench ``flow``) runs the flow from an empty build/flow
with two threads. It then times the routed design (6_final.odb with the flow's extracted
6_final.spef) in its own OpenROAD session (flow/sta.tcl), once with the slow Liberty and once with
the fast, each with a 5 % derate early and late. It prints violations (the router's DRC violations
and the nets that break the antenna rule, from the route log and the DRC report), setup_slack_ps and
hold_slack_ps at the worse corner, each corner's own slacks, and the cell count, area and power
from the flow's final report. Any missing report, unread figure or failed step stops it with a
one-line reason. ``make flow`` runs the bench alone (into build/flow-sim) and then draws
doc/plots/controller.png from 6_final.gds with flow/draw.py and the klayout module of $PYTHON_EXE.
The flow's own ``make lvs`` fails as installed and is not used.

The figures below are from a run of ``make flow`` on the RTL of commit 0551b4c (2026-12-23), which
took 5.9 minutes and 9.6 CPU-minutes beside the phases bench on the machine's eight cores.

=================  =========  =========
Figure             slow (WC)  fast (BC)
=================  =========  =========
worst setup slack  198.19 ps  406.64 ps
worst hold slack   41.99 ps   18.89 ps
power              0.34 mW    0.54 mW
=================  =========  =========

The routed controller has no DRC or antenna violation. It has 3,148 cells besides fill and tap
cells and a design area of 378 µm² at 44 % utilisation. The worst setup path is the bound from lost
to prdata[0], 1590 ps less the 1000 ps outside. The power is the flow's estimate at its default
switching activity, so it is a rough figure. On the RTL of commit 06317d8, before the present lock
rule, the same flow gave 2,896 cells, 343 µm², setup slacks of 268.05 and 442.80 ps and hold slacks
of 54.85 and 22.31 ps. On the RTL of commit a18e5ed, before the relock path, it gave 0.71 and
1.14 mW, almost all of the difference in the combinational share (0.57 against 0.23 mW at the slow
corner), although the cell count moved by 2 %.

The flow bench of the CI check run of commit 22847ca (2026-12-23), on the present RTL with its
bias-settle state of 256 cycles, gave 3,198 cells and 377 µm² at 44 % utilisation, setup slacks of 265.35
and 437.66 ps, hold slacks of 44.60 and 18.69 ps and 1.05 and 1.68 mW at the slow and fast corners, and
no DRC or antenna violation. doc/plots/controller.png is still drawn from the run of commit 0551b4c.