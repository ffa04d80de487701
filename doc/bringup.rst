Bring-up
========

The bring-up code programs a mode, lets the controller calibrate, waits for lock and deals with the
controller's failures, with a lost reference and with a loop that keeps losing lock. It is C++17 in bringup/, with neither heap nor
exceptions, so that the same source runs on the SoC's processor and on a host against the
simulation. It reaches the register block only through a bus callback, and every wait is a count of
reference cycles, so it needs no timer of its own.

=====================  ============================================================================
File                   Contents
=====================  ============================================================================
mahclk_bringup.h       register map, bus callback, results, bounds and the ``Bringup`` class
mahclk_bringup.cpp     start, mode change and supervision
host.cpp               ``mahclk_bringup``, the program for a host, with its bus on a pipe
Makefile               g++ -std=c++17 -O2 -Wall -Wextra -Wpedantic -Werror, no target options
=====================  ============================================================================

``make bringup`` (part of ``make``) builds build/bringup/mahclk_bringup. The logic bench builds its
own copy into its run folder with the same makefile.

Interface
---------

The caller fills a ``mahclk::Bus`` with a context pointer and four functions. ``read`` and
``write`` carry one APB access at a byte address and return ``ok``, ``timeout`` or ``error``.
``wait`` spends the given number of reference cycles (4 ns each). ``report`` takes one line of text
for a log and may be null.

=======================================  =========================================================
Call                                     Does
=======================================  =========================================================
``Bringup(bus, limits)``                 keeps the bus and the bounds
``start({swallow, post})``               turns the controller off, programs the mode and calibrates
                                         from the off state, then waits for lock
``change_mode({swallow, post})``         writes MODE, which recalibrates with the outputs gated,
                                         then waits for lock
``supervise(cycles)``                    polls STATUS for the given cycles, recovers from a loss
                                         of lock or of the reference, counts excursions and reports
                                         a loop that loses lock too often
``report()``                             result, last STATUS, band, trim, search and gain counts,
                                         retries, reference waits and recoveries, unlocks,
                                         excursions, restarts, cycles
=======================================  =========================================================

M is 16 + swallow (swallow 0 to 8), and post 0, 1 and 2 divide the ring by 2, 3 and 4. Any other
value returns ``bad_mode`` with no access made.

==================  ===============================================================================
Result              Meaning
==================  ===============================================================================
locked              STATUS shows locked and calibrated in the LOCKED state
search_fail         no band reaches the target after the search and one more search; the controller
                    is left in FAIL with the outputs gated and vctrl at VMID
acquire_fail        the controller missed lock after its two calibrations and gated the outputs
no_reference        the register port did not answer again within the reference bound, or the
                    reference was lost more often than the recovery bound allows
lock_timeout        none of the above within the lock bound
bus_error           the bus reported an error, a reply could not be read, a register did not read
                    back what was written, or STATUS held undefined bits or an undefined state
bad_mode            swallow above 8 or post above 2
unstable            during ``supervise``, a second run of unlocks (see Supervision) after the restart
                    that the first run caused; the controller is left running
==================  ===============================================================================

==========================  =========  =============================================================
Bound (``mahclk::Limits``)  Default    Reason
==========================  =========  =============================================================
poll_cycles                 32         STATUS polled every 32 reference cycles
lock_cycles                 12288      above the controller's own two calibrations with their
                                       4096-cycle acquisition bounds (41.2 µs to acquire_fail),
                                       so that a loop which can't lock is reported as acquire_fail
reference_cycles            25000      100 µs for the reference to return
reference_recoveries        4          losses of the reference in one call
search_retries              1          searches after the first that failed
trim_target                 0          keeps the controller's TARGET; any other value is written
unlock_limit                4          unlocks that make a run when they fall within the window
                                       (1 to 16, 0 turns the check off)
unlock_window               65536      262 µs, 16 times the controller's RELOCK_HOLD
unstable_restarts           1          restarts in one call of ``supervise`` before ``unstable``
==========================  =========  =============================================================

Every access counts as two reference cycles (setup and access), so a count is a lower bound on the time
spent. In the logic bench a start counted 1,180 to 1,248 cycles and took at most 1,344 cycles (the CI
check run of commit 22847ca (2026-12-23)). Of these, 256 are the controller's bias-settle state, which
covers the start-up of the ring's regulated rail (doc/controller.rst, Sequence).

Sequence
--------

``start`` runs these steps. Each write of CTRL, MODE and TARGET is read back, and a difference is a
bus error.

====  =========================================================================================
Step  Action
====  =========================================================================================
1     CTRL = 0: the controller goes to OFF, powers the analog blocks down and gates the outputs
2     TARGET[15:0] written when a trim target is given
3     MODE = post << 4 | swallow
4     STATUS = 0x78 clears the sticky ref_lost, unlock, acquire_fail and excursion
5     CTRL = enable | tracking: bias settle (256 cycles), preset, band search, gain counts, trim,
      closing
6     STATUS read every 32 cycles until locked, a failure, or the lock bound
7     BAND, TRIM and COUNT read into the report, and the sticky unlock from acquisition cleared
====  =========================================================================================

While it waits the code acts on STATUS as follows.

==============================================  =================================================
Seen                                            Action
==============================================  =================================================
an access times out                             the reference is taken as missing: STATUS is read
                                                every 32 cycles until it answers, within the
                                                reference bound, and the access is repeated
ref_lost                                        cleared with any unlock; the controller calibrates
                                                again by itself once the reference is back, and
                                                from FAIL, NO_LOCK or OFF a restart is written
search_fail or the FAIL state                   reported, and a restart written once; a second
                                                failure ends with search_fail
acquire_fail                                    reported; the controller has already made its two
                                                attempts and gated the outputs
locked and calibrated in LOCKED                 lock reported
==============================================  =================================================

Supervision
-----------

``supervise`` polls STATUS at the same rate and acts on what each poll shows. Sticky bits that it
counts are cleared by writing them back.

==============================================  =================================================
Seen                                            Action
==============================================  =================================================
locked, no sticky bit                           nothing
excursion alone                                 counted in ``excursions`` and cleared, with no
                                                wait for lock
unlock without ref_lost                         counted in ``unlocks``, cleared and checked
                                                against the unlock rate, then a wait for the
                                                controller's relock
unlock with ref_lost, or ref_lost alone         both cleared and handled as a lost reference
                                                (above), counted in ``recoveries`` only
locked low                                      a wait for lock as in ``start``
acquire_fail                                    reported as in ``start``
==============================================  =================================================

An excursion is a reference cycle outside the lock window in lock, as a supply step within the
specified range can cause. It never gates the outputs, so the code only counts it. A drift sets the
excursion bit on its way to the unlock, and an excursion seen in the same poll as an unlock is
therefore not counted apart.

A loss of lock with the reference present is mended by the controller on the band and trim it has
(doc/controller.rst), and the controller calibrates from the start by itself when two come within
RELOCK_HOLD (4096 cycles). A slip in the field is rare (a missing reference edge, a large
disturbance), so a loop that keeps losing lock is faulty, and the SoC must be told that its clock is
unstable. The code keeps the times of the last ``unlock_limit`` unlocks and treats them as a run when
they span fewer than ``unlock_window`` cycles. The first run in a call writes CTRL.restart, because
unlocks spaced wider than RELOCK_HOLD are only relocked by the controller on a trim that may no
longer suit the ring. The full calibration gates the outputs for about 1,100 cycles. The history
starts again after the restart, and a second run ends the call with ``unstable``. The controller is
then left enabled, relocking by itself, and the decision to stop using the clock is the SoC's.

Unlocks are read at the polls, so two between the same two polls would count as one. That can't
happen at the default poll, because the controller needs a whole 64-cycle lock block to relock
between two unlocks. A poll of more than about 60 cycles makes ``unlocks`` a lower bound and can
let a run go unseen. An unlock set while the code waits for a relock is left in STATUS and counted
at the next poll. The history covers one call only, since the code has no time base between calls,
so the SoC should watch in calls of at least ``unlock_window`` cycles.

Host program and bridge
-----------------------

``mahclk_bringup ACTION...`` runs ``start S POST``, ``mode S POST`` and ``watch CYCLES`` in order and
stops at the first that does not end in lock. Its bus is a line protocol on standard input and output.
The ``A`` line gives the result's name and the report as ``band``, ``trim``, ``search``, ``gain``,
``retries``, ``waits``, ``recoveries``, ``unlocks``, ``excursions``, ``restarts``, ``cycles`` and
``status`` fields (key=value), and a reader should ignore keys it does not know.

===========  ==================  =================================================================
Direction    Line                Meaning
===========  ==================  =================================================================
to the bus   ``R aa``            read at byte address aa (hex)
to the bus   ``W aa dddddddd``   write
to the bus   ``C n``             wait n reference cycles
to the bus   ``M text``          a report line
to the bus   ``A action result   the result of one action with its report fields
             fields``
to the bus   ``Q code``          the end, with the exit code (0 every action locked, 1 otherwise)
from the     ``D dddddddd``      read data
bus
from the     ``K``               write or wait done
bus
from the     ``T``               timed out
bus
===========  ==================  =================================================================

Anything else from the bus, a line without its newline or the end of the pipe is a bus error. Usage
errors exit with 2.

The logic bench owns the other end (``Bridge`` in mahclk/logic_tb.py). Each access becomes one APB
transfer on the controller's port in the simulation, and one that has not completed within 8
reference cycles is answered with ``T``. A transfer already on the bus when the reference stops ends
when it returns, as it would on the SoC. Each wait lets the plant run that many reference cycles, and
each result is checked while the simulation stands at the point where the code reported it.

Cases
-----

The logic bench runs these cases with the controller's other cases, and each counts in its
``failures``. They run in two further Icarus simulations.

======================  ===========================================================================
Case                    Expected
======================  ===========================================================================
bringup_modes_tt        ``start`` at each of the 27 pairs of M (16 to 24) and post code (0 to 2) on
                        the tt plant: lock, s and post as asked, out_en high, the band nearest the
                        target within two counts and the trim within one code of the plant's own
                        counts, exit code 0
bringup_modes_ss_hot    the same on the ss_hot plant, the corner with the least landing and drift
                        margin
bringup_search_fail     the ring scaled so that band 0 at VHI is 5 % below the target: search_fail,
                        one restart written and reported, FAIL with search_fail in STATUS, pump and
                        outputs never enabled
bringup_acquire_fail    the pump's currents crossed: acquire_fail after the controller's two
                        closings, no restart written, pump and outputs off
bringup_reference_lost  ``start`` then ``watch 4000``, with the reference stopped for 2 µs from 100
                        cycles after lock: accesses time out, the code waits, sees ref_lost and
                        reports lock again with one wait and one recovery, ref_lost low and out_en
                        high at the end
bringup_mode_change     ``start`` at M = 24 /2, then ``mode`` to M = 16 /3 and to M = 20 /4, each
                        followed by ``watch 200``: out_en falls once for each change, lock at each
                        mode with the right s, post, band and trim
======================  ===========================================================================

No logic bench case drives slips, drifts or excursions during ``watch`` yet, so the unlock rate, its
restart and the excursion count have been run only against the stand-ins below.

tests/test_bringup.py (part of ``make test``) drives the program from a stand-in bus that serves at
most 5,000 requests, or 20,000 for the watches that span several unlock windows. The program must
end with ``Q`` and its exit code before that, with ``no_reference`` when every access times out,
``bus_error`` for malformed replies, a partial line, a closed pipe, all-ones data, an undefined state
code or STATUS bit 7 and a failing wait, ``lock_timeout`` when STATUS never shows lock, and
``bad_mode`` or a usage error for bad arguments. A stand-in controller that counts time as the code
does (two cycles an access) covers supervision.

=============================  ===================================================================
Stand-in                       Expected
=============================  ===================================================================
excursion bit held             ``locked``, one excursion per poll, no unlock
excursion every 200 cycles     ``locked``, 100 excursions in ``watch 20100``, no unlock, and BAND
                               read only at the start's lock and the watch's end
slip every 22,045 cycles       ``locked`` with four unlocks and no restart, the four spanning
                               66,135 cycles
the same with excursion set    the same, with no excursion counted
slip every 21,645 cycles       ``unstable`` after eight unlocks, exactly one restart written
slip 100 cycles after every    ``unstable`` after eight unlocks and one restart, within 10,000
relock                         cycles of ``watch 50000``
reference stopped for 500      ``locked``, one recovery, the unlock that came with ref_lost not
cycles                         counted
=============================  ===================================================================

Results
-------

Logic bench of the CI check run of commit 22847ca (2026-12-23)
(``signoff sim signoff/mahclk.toml logic``, model, parameters of mahclk/params measured on the present
blocks, with the regulated rail's supply pushing, doc/controller.rst): every case passed. It prints
the slowest start over both corners as ``bringup_start_us`` and the relock after the reference returns
as ``bringup_relock_us``.

=============================================  ================
Figure                                         Value
=============================================  ================
start to lock reported, 27 modes, tt           5.376 µs at most
start to lock reported, 27 modes, ss_hot       5.376 µs at most
reset to acquire_fail reported, pump crossed   41.22 µs
bus time-outs while the reference was stopped  13
reference back to lock again                   3.860 µs
=============================================  ================

The times are quantised by the 36-cycle poll. The slowest start and the time to acquire_fail are 0.864
and 0.870 µs longer than in the run of commit 8fbde92 (4.512 and 40.35 µs), which had a bias-settle state
of 64 cycles and the plants of the earlier blocks, that is the 192 more cycles rounded up to whole polls.
The relock after the reference returns starts from PRESET, so the bias-settle state does not lengthen it.
Bands and trims chosen at each M, the same for every post code except where noted:

==  ========  ==================  ============  =================
M   band, tt  trim, tt            band, ss_hot  trim, ss_hot
==  ========  ==================  ============  =================
16  31        10                  23            8
17  27        8                   21            8
18  24        7                   18            7
19  22        7                   16            6
20  19        6                   15            6, 5 at /3 and /4
21  16        5                   13            5
22  15        4                   11            4
23  13        4                   9             4
24  11        3                   8             4
==  ========  ==================  ============  =================

A trim or band that differs between starts of the same M comes from the window's phase against the
ring, which moves a count by one. The plants are now those of the present blocks, so the bands and
trims differ from those of the run of commit 8fbde92, whose plants were measured on the ring on vdd.
