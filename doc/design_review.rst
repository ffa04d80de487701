Design review
=============

The plan was reviewed before design by reading and hand calculation, with no simulation. Each row below is a
fault that the review showed with a failing case, the fix taken, and the test or run that covers it now. A
second reading of the plan against the specification added rows 12 to 17, and each of those was then run on
the shortest bench that could show it. Logic bench cases are those of doc/controller.rst, run by the bench
``logic`` in every sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The band search always ended on the fast neighbour. At ss_hot and M = 24 one 64-cycle fb count is
       94 MHz and a bank step up to 114 MHz, so the ring could land 208 MHz fast against 150 to 200 MHz of
       reach below VMID.
     - blocks lock
     - The calibration counter counts prescaler pulses (eight per fb cycle), the nearer of the two final
       neighbours is kept, and half the largest step plus one count must fit in half the control range.
     - Row band_landing (ring bench, every corner); logic bench cases cold_start_modes (band within two
       counts of the target) and track_landing_low and track_landing_high.
   * - 2
     - search_fail was judged at VMID, so an end band that reaches 6.0 GHz only above VMID (ss_hot, M = 24)
       or 4.0 GHz only below it (ff_cold, M = 16) was rejected although the ring covers it.
     - blocks lock
     - Codes 0 and 63 are kept when the target lies between their VLO and VHI counts.
     - Logic bench cases end_code_0 and end_code_63, and search_fail_slow and search_fail_fast for the
       bands that miss.
   * - 3
     - In lock the fb and ref edges coincide, so a watchdog sampling ref with fb tripped after every lock,
       Gray counts read one off, and two equal lock windows came one time in four.
     - blocks holding lock
     - The reference marker toggles, and fb-domain values are sampled, on the falling edge of ref.
     - Logic bench cases fb_alias (fb at 250 MHz with its edges on the reference's) and cold_start_modes
       (lock held after it is asserted).
   * - 4
     - The fb-domain flops had a synchronous reset and no clock during reset, so they left reset unknown.
     - misses logic_reset
     - Asynchronous assert and a two-flop synchronised release in each clock domain.
     - Row logic_reset (logic bench case reset_fb_stopped, unknown_outputs).
   * - 5
     - With the reference lost, the sequencer froze with locked and out_en still asserted while the
       detector pumped the ring down by 7 %.
     - misses loss-of-reference handling
     - ref_lost in the fb domain clears pump_en, locked and out_en asynchronously, drives a pin and stays
       sticky in STATUS.
     - Logic bench cases reference_stop and, through the bring-up code, bringup_reference_lost.
   * - 6
     - Lock was judged by equal counts in 32-cycle windows, so a loop 1 % to 2 % off frequency could assert
       lock and never reach the two-count unlock.
     - misses cold_start in substance
     - Lock needs 64 cycles inside a 150 ps phase window (early and late from the detector) and a running
       count difference of zero.
     - Row lock_window (pump bench, every corner); logic bench cases frequency_offset (1 % and 0.1 % fast
       with vctrl stuck, lock never asserted) and lead_after_lock.
   * - 7
     - Gain counts of 256 fb cycles gave a count difference of 13 to 40 (5 % to 16 % error) and the trim
       could not reach 8 + trim = 25 at ss_hot and M = 24, so the crossover fell to about 6 MHz.
     - misses crossover_low
     - The calibration counter (difference 100 to 300 pulses), ILSB set for 8 + trim near 13.5 nominal, and
       the model's trim taken from quantised counts.
     - Rows crossover_low and crossover_high (model bench, every corner and mode, trim from quantised
       counts); logic bench case cold_start_modes (trim within one code of the plant's counts).
   * - 8
     - The phases bench fed 3.0 GHz into the post-divider, which is the 1.5 GHz mode.
     - misses nonoverlap_gap
     - The post-divider is driven at 6.0 GHz with /2 selected.
     - Phases bench, every corner.
   * - 9
     - A cross-coupled NOR phase generator with a static input holds one phase high, so the phases could
       not all be low with out_en low.
     - misses output gating
     - An enable term in the NOR pair, retimed in the output clock domain.
     - Phases bench, gate_errors with out_en toggled, every corner.
   * - 10
     - The non-overlap budget summed to exactly 15 ps.
     - degrades margin
     - 30 ps nominal gap.
     - Row nonoverlap_gap (phases bench, 20 mismatch seeds, every corner).
   * - 11
     - The filter impedance at crossover is 0.955 R1, so the loop crossed at 8.15 MHz, not 8.5, and 7.9 MHz
       at ss_hot before any trim error.
     - degrades margin
     - Icp R1 Kv / (2 pi M) is set to 8.9 MHz.
     - The TARGET register and the lock bench's trim follow from this set point; rows crossover_low and
       crossover_high (model bench, every corner and mode).
   * - 12
     - A loop that closes with fb more than half a reference cycle late (or slips one cycle during
       acquisition) pulls its fb edge across the falling-edge sample and leaves the running count
       difference at -1, so lock is never asserted.
     - blocks lock
     - While locked is low, the difference is cleared on every cycle outside the phase window. Cold start is
       run with initial errors across plus and minus 4 ns.
     - Logic bench cases cold_start_phases (fb's first edge 0.5 to 3.5 ns either side of the reference)
       and cycle_slip.
   * - 13
     - Sampling both up and dn 150 ps after ref cannot see fb leading, because the detector resets both 50 ps
       after ref arrives. Any lead looked like lock.
     - blocks lock detection
     - late samples up with ref delayed about 150 ps, early samples dn with fb delayed about 150 ps, and the
       controller retimes both to ref.
     - Fixed in the detector. Row lock_window (pump bench, window_errors, leads and lags of 300 ps and 1 ns
       and a case within 50 ps), every corner.
   * - 14
     - The band is chosen once. An unregulated ring calibrated at 0.735 V slows by about 10 % (600 MHz at
       6 GHz) when the supply falls to 0.665 V, far beyond the 315 to 525 MHz of VLO to VHI, and heating from
       -40 to 125 °C adds to it.
     - loses lock in the field
     - A drift budget after calibration, met by regulating or compensating the ring supply or by a wider
       tuning range, and a row that holds the band while supply and temperature cross their ranges.
     - The tracking path of rows 21 and 27, which moves the ring's footer after lock. Row drift_margin
       (ring bench, every corner) holds the band and trim chosen at one supply and temperature end at
       the other.
   * - 15
     - A reference marker toggled every cycle aliases when fb runs near 125 MHz, which a ring near 3.0 GHz at
       M = 24 reaches in the band search at ss_hot, so ref_lost rises with the reference present.
     - blocks lock on some dies
     - The marker toggles every fourth reference cycle, and the watchdog is tested with fb at 125 MHz.
     - Logic bench case fb_alias (fb at 62.5, 125, 125.5 and 500 MHz).
   * - 16
     - The gain taken as the average between VLO and VHI hides the local slope of an S-shaped varactor curve,
       which near VHI can be 26 % below the average, so a reported 7.2 MHz crossover can really be 5.3 MHz.
     - misses crossover_low
     - The local gain at closely spaced voltages, and crossover and margin per mode at its locked voltage
       with the worst landing.
     - Rows crossover_low, crossover_high and phase_margin (model bench, every corner and mode, each
       mode's local curve at 20 mV spacing, both landing ends).
   * - 17
     - Acquisition can drive vctrl well above VHI, where the divider was never proven, and a prescaler that
       drops pulses there latches the loop at the rail.
     - blocks lock
     - Zero ratio errors with the ring in its fastest band and vctrl at vdd, at every corner.
     - Row divider_ratios_rail (divider bench, every corner), beside divider_ratios at VHI.

Second review, after the first transistor loop
----------------------------------------------

The first loop of transistor blocks locked at all three corners. Its netlists and bench figures were read
against the plan, and the revised plan (tracking path, fine gain, pump current, CI budget) was read once
more by hand. Rows 18 to 29 are the faults found, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - With R1 = 5 kΩ, C1 = 17 pF, C2 = 0.85 pF, ILSB·R1 = 40 mV and the first ring's average gains (8.0,
       10.0 and 7.2 GHz/V), the trim sat at 0 and the loop crossed at 15.3, 16.5 and 15.1 MHz, with 43°
       of margin at ss_hot after a 2 ns sampling delay.
     - misses crossover_high and phase_margin
     - A smaller varactor for a fine gain of 2 to 4 GHz/V, and ILSB sized from the measured local gain so
       that 8 + trim is near 13 at tt and M = 20.
     - Rows crossover_low, crossover_high and phase_margin (model bench, every corner and mode).
   * - 19
     - The local gain of band 0 fell from 27 to 6 GHz/V between VLO and VHI, so a trim from the VLO to VHI
       average missed the gain where the loop sits by up to 3:1.
     - misses the crossover rows
     - The tracker holds vctrl at VMID, the gain is counted at two presets about VMID, and the model takes
       the local gain at 20 mV spacing.
     - Model bench, local curves of the band of every M.
   * - 20
     - The varactors drew 416 nA from vctrl at VMID (tt), most of the static phase error and of the ripple
       behind the spur.
     - degrades margin
     - A smaller varactor.
     - Rows static_phase_error and reference_spur (pump bench); ring bench leakage figures.
   * - 21
     - A band chosen at one end of supply and temperature left the ring 31 % slow or 53 % fast at the other.
     - loses lock in the field
     - The tracking path, which moves the ring's supply after lock, and the row drift_margin.
     - Row drift_margin (ring bench, every process corner).
   * - 22
     - The bank spanned 1.9 to 11.4 GHz at tt, so its top steps were near 6 % and most codes lay below
       3 GHz.
     - degrades margin
     - The bank covers 4.0 to 6.0 GHz with the tracker at its preset at every corner and crossing, and
       little more.
     - Rows ring_low_edge, ring_high_edge, band_overlap and band_landing (ring bench); doc/crossings.rst.
   * - 23
     - The whole sign-off took 102 of CI's 120 minutes, because every bench started one ngspice process a
       core while signoff ran every bench and corner at once, and ring runs stepped at 1 ps at 2 GHz.
     - blocks landing
     - Every ngspice process takes one of the machine's cores from a set of lock files first, so the
       benches together never run more processes than there are cores, and every transient takes its
       maximum step from the period of what it measures.
     - CI run time in doc/simulator_rate.rst; tests of the core locks in tests/test_spice.py.
   * - 24
     - On a fresh clone `make test` failed, because pytest was installed only by the CI script.
     - misses the two-command set-up
     - `make` and `make test` create build/venv and install the packages on first use, and CI calls them.
     - CI on a fresh clone with an empty HOME.
   * - 25
     - When tracking starts, C1 must follow vctrl back to VMID through a standing phase offset
       (C1 + C2)·ωt·ΔV/(Icp·fref). At ss_hot, M = 16, 4 GHz/V, a landing 0.10 V low and ωt = 2π·85 kHz it
       is 123 ps, outside the lock window with the static error added, so unlock trips right after lock.
     - blocks lock
     - The tracker's unity gain is bounded by that offset. With its 12 MΩ degeneration it lies at 4.4 to
       30 kHz over the corners and modes, where the offset at a 0.15·vdd landing is 4 to 11 ps.
     - Logic bench cases track_landing_low and track_landing_high (ss_hot, M = 16, lock held 20 µs
       after tracking starts).
   * - 26
     - A varactor between a stage node and vctrl inverts near vctrl = vring - Vth, so a header that starves
       the ring supply slides the C-V step below VLO and leaves VMID on the flat tail.
     - misses crossover, margin and band_landing
     - The ring is regulated by a footer on its ground, so the stage's high level, which sets the
       varactor's step, stays at vdd.
     - Row drift_margin, with the local gain at VMID held at both ends of the tracker's range.
   * - 27
     - The tracker's range of +50 % left out the landing that band_landing allows, so a cold calibration
       with a slow landing followed by heating needs 1.52 to 1.58 times the preset.
     - misses drift_margin
     - Range of +60 % and -42 % about the preset.
     - Row drift_margin; tracker range figures of the ring bench.
   * - 28
     - The plan's detector line sampled both up and dn with ref delayed, which cannot see fb leading.
     - plan text
     - The detector as built samples dn with fb delayed (row 13). The window is stated net of the reset
       pulse.
     - Row lock_window (pump bench).
   * - 29
     - The bench budgets added to 260 CPU-minutes before the faults, against a cap of 200.
     - blocks landing on a small host
     - A budget of 280 CPU-minutes with the faults, and the ring and divider benches cut first.
     - CI run time and CPU sum in doc/simulator_rate.rst.

Third review, after the controller, the model and the corners
-------------------------------------------------------------

The landing that built the controller, the loop model and the corners was read as a whole: its netlists,
the lock transient, the phase-noise plot, the RTL and a sign-off of a fresh clone. Every row met there
was met again, and the model's trims and margins were reproduced by an independent calculation from the
model bench's parameters. Rows 30 to 33 are the faults found between the parts.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - ACQUIRE waited for lock with no bound. A loop that never meets the lock rule (a pump that delivers
       nothing, or a band landed beyond the fine range at a crossing) left the controller in ACQUIRE for
       good, with no status bit and the outputs enabled.
     - loses lock in the field, silently
     - ACQUIRE is bounded in reference cycles. The first miss recalibrates once, and the second sets the
       sticky STATUS bit acquire_fail and gates the outputs.
     - Logic bench case acquire_bound, whose plant has the pump's up and down currents crossed, so
       that vctrl runs to a rail and lock is never met.
   * - 31
     - random_jitter stopped at the ring. The converter samples on phi1d, behind the post-divider, the
       phase generator and the buffers outside the loop, whose noise adds unshaped, and the feedback
       divider's noise was left out too.
     - misses random_jitter in substance
     - Each block's noise is estimated from .noise at its switching points. The feedback divider's part is
       shaped by the loop, and the output path's adds unshaped.
     - Row random_jitter (model bench, every corner); the parts in doc/jitter.rst and the phase-noise plot.
   * - 32
     - The logic bench ran on nominal plants (a pump unit of 8 µA against 5.5 µA measured, first-cut band
       ends), so its cases proved the controller on a loop that was not the design.
     - degrades the logic bench
     - mahclk/params/<corner>.json are copied from a named model bench run at each corner.
     - Rows logic_bench and logic_reset on those plants.
   * - 33
     - The model took its margins from its own root finder and canonical form, while the specification
       names python-control for it.
     - misses the specification's toolset
     - The continuous loop is a python-control transfer function with its delay applied as
       frequency-response data, and the exact loop a discrete state-space system. Margins and the phase
       step come from python-control.
     - tests/test_loop.py; the model rows within the tolerance stated in doc/model.rst.

Fourth review, after the doubled loads, the flow and the faults
---------------------------------------------------------------

The landings that doubled the wire loads, laid out the controller and planted three faults were read as
a whole: the divider's mend, the flow script and its constraints, the fault patches, the wire-load report,
the plots and a sign-off of a fresh clone (green in 33 min 7 s on 8 idle cores, SIGNOFF PASS). The read
found four faults. Rows 35 and 36 were taken first, and rows 34 and 37, which concern the controller,
after them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - The fourth planted fault was listed as impossible because no analog block is drawn, although
       the stock flow lays out the controller, and a layout fault is asked for where a layout exists.
     - misses a part of the specification
     - A slip in the controller's flow settings, the detailed router's pass limit left at 2 from a
       trial run, kept as tests/faults/router_passes_capped.patch. The router stops after its third
       pass with 39 DRC violations (doc/faults.rst).
     - flow_violations in the faults group of the sign-off.
   * - 35
     - The ring's varactors are SLVT devices, where the specification builds the IP on LVT FinFETs. The
       LVT attempts on record were made before the footer and the tracker moved the ring's operating
       point.
     - departs from the specification's devices
     - Three LVT attempts on the present ring, each through the ring bench at tt, ss_hot, ff_cold and
       the ss, -40 °C crossing: the presets lower on the ladder, a PMOS varactor, and source and drain
       biased through a source follower (doc/failures/ring-lvt-ladder.rst, ring-lvt-pmos.rst and
       ring-lvt-follower.rst). None holds every row with the rest of the loop and margin, so the SLVT
       varactors stay, and signoff/pending gives the attempts' best figures and the reason.
     - Ring bench rows and drift_margin at every corner; kv_flat_pct; the model bench at the four
       crossings (doc/crossings.rst).
   * - 36
     - The sign-off took 33 min 7 s on 8 idle cores against CI's aim of 30. The faults ran after the
       spec group, and the model bench's rerun for the pump fault took 875 of their 877 s, because the
       ring runs of each of its measurements ran one after another and its steps waited on each other.
     - degrades CI
     - The model bench runs its independent parts side by side, each run with the deck and starting
       state it had. No run was removed or shortened, and no row was eased.
     - The CI run time in doc/simulator_rate.rst; every circuit figure of the model bench equal before
       and after the change at ff_cold.
   * - 37
     - One missing reference edge in lock leaves the phase detector an edge behind, so the lock
       detector drops lock, and the controller calibrated band and trim again from the start, with
       the outputs gated for 3.9 µs, although neither had changed.
     - degrades availability
     - A loss of lock with the reference present goes straight back to ACQUIRE with the band, trim
       and vtrack kept and the pump on. A miss of ACQUIRE's bound there, or a second loss within
       RELOCK_HOLD cycles of the relock, calibrates from the start, and a lost reference, a MODE
       write and a restart still do. Lock comes back 0.468 µs after the missing edge at worst, with
       out_en low for 0.436 µs (doc/controller.rst, section Relock).
     - Logic bench cases reference_edge_missing (each corner's plant, each marker phase),
       reference_edges_repeated and relock_bound.

Fifth review, after the relock, the layout fault, the LVT attempts, the bring-up and the datasheet
--------------------------------------------------------------------------------------------------

The landings that tried LVT varactors, brought CI inside its aim, added the relock on the kept band
and trim and the layout fault, and wrote the C++ bring-up and the datasheet were read as a whole: the
relock RTL, the bring-up source, the datasheet as a converter team would read it, the LVT failure
notes, signoff/pending and a sign-off of a fresh clone (green in 27 min 1 s on 8 cores, SIGNOFF PASS
with 25 of 25 items and 4 of 4 faults). Controller cases written for the review (a MODE write, a lost
reference and a cleared enable during a relock) passed, each ending in a full calibration and lock
with the right band and trim. The bring-up was run against stand-in controllers. The loop's response
to a supply step and to ripple was calculated on the continuous loop model with the parameters of
mahclk/params and the ring's supply pushing from the ring bench (schematic), and the figures of rows
46 to 49 come from that calculation, not from a bench run. The relock path, the bring-up's bounds and
the LVT analysis as far as it goes were found sound. Rows 43 to 46 are the faults found. The rows
from 47 on come from a second reading of the fix for row 46 against the specification. No
requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - A loop that loses lock every 100 reference cycles for 50,000 cycles is watched by
       ``supervise``, which clears each unlock, counts 400 of them and returns locked. The SoC is
       never told that its clock is unstable.
     - hides a fault from the SoC
     - ``supervise`` compares the losses of lock with a set rate. A loop that loses lock faster is
       calibrated again by a restart a bounded number of times and then reported as unstable.
     - Tests in tests/test_bringup.py with stand-in controllers that lose lock on each side of that
       rate.
   * - 44
     - The README gave the controller's flow before its table of results, and the table names a
       sign-off run of e961a72 that ended SIGNOFF OPEN, while every landing since has ended SIGNOFF
       PASS with the same figures.
     - misleads a new reader
     - The README opens with what the IP is, its block diagram, the table of results and the two
       commands. The flow's settings, bench and figures are in doc/controller.rst, section Layout
       flow. The table gives the figures of the CI check run of commit 87d6294.
     - The README, read.
   * - 45
     - The datasheet gave no rise or fall time or skew for the four phases into 100 fF, no jitter per
       unit of supply noise (the pushing is -1.7 to -2.3 MHz/mV), and no closed-loop bandwidth,
       peaking or reference-noise transfer, so a converter team could not budget its supply or its
       reference.
     - leaves the user without figures it needs
     - The datasheet gives the rise and fall times (20 to 80 %) and the pair skew of the phases, and
       the closed-loop -3 dB bandwidth, the peaking and the jitter that a reference of stated phase
       noise adds, each at the three corners with its run. Supply noise is covered only by the
       measured pushing (datasheet, section Supply pushing).
     - The datasheet's edge rates and pair skew (phases bench), and its closed-loop bandwidth,
       peaking and reference-noise jitter (model bench).
   * - 46
     - A step of vdd in lock moves the ring by the pushing times the step. On the tt parameters at
       M = 20 (Icp 71.9 µA, Kv 3.13 GHz/V) a 25 mV step, 3.6 % of vdd and inside the ±5 % range,
       moves the ring by 50 MHz and gives a peak error of 164 ps at the detector 32 ns later, with 11
       reference cycles outside the 128 ps window. At ff_cold and M = 16 a 15 mV step gives 10. Four
       flagged cycles in a row were enough for unlock, so the controller gated the converter's
       clock for about 0.44 µs, although the loop settles within about 100 ns and never slips a cycle.
     - interrupts the converter's clock inside the specification's range
     - A flagged cycle in lock without a slip is a phase excursion. It sets the sticky STATUS bit
       excursion and leaves the outputs running. Lock is dropped only by a slip or by DRIFT_CYCLES
       (32) flagged cycles in a row (doc/controller.rst, section Lock detection).
     - Logic bench case supply_step_locked (±35 mV in lock at M = 16 and 24 on each corner's plant,
       the ring moved by that corner's measured pushing times the step).
   * - 47
     - Had an unlock without a slip kept the outputs running but still started a relock, a 25 mV
       load step would relock about 0.3 µs later and start RELOCK_HOLD. Its release 0.3 to 16.7 µs
       later would then be a second unlock inside the hold and calibrate from the start, gating the
       outputs for 3.9 µs, nine times what that fix saved.
     - interrupts the clock
     - An excursion neither starts a relock nor counts toward RELOCK_HOLD. It only sets excursion in
       STATUS.
     - Logic bench case supply_step_release (a step and its release 1 µs apart, out_en never
       falls).
   * - 48
     - Supply ripple inside the ±5 % range keeps the detector outside the window for part of every
       ripple period. ±17 mV at 5 MHz gives 141 ps against 128 ps at tt (M = 20), and ±8 mV gives
       91 ps against 91 ps at ff_cold (M = 16). Under the earlier rule (four flagged cycles for unlock,
       64 clean cycles for lock) the relock and the recalibration both ran out, and the controller
       ended in NO_LOCK with the pump off and the clock gated for good, about 37 µs after the first
       unlock. A cold start under the same ripple ended the same way.
     - loses the clock for good
     - Lock is asserted at the end of a block of 64 cycles in which the difference did not move,
       at least 33 lay inside the window and the early and late cycles differ by at most 16, and in
       lock only a slip or a drift drops it, so ripple alone does not drive the loop to NO_LOCK.
     - Logic bench case supply_ripple (±17 mV at 5 MHz, ±8 mV at ff_cold, on each corner's plant,
       in lock and from a cold start).
   * - 49
     - A slow drift (vctrl stuck with fb 0.1 % fast) walks the phase 4 ps a cycle and leaves the
       window after about 30 cycles while the difference is still zero. Had an unlock without a slip
       kept the outputs and the relock cleared the difference in every flagged cycle, four slips
       would pass in 16.4 µs with the outputs running (41 at 1 % fast).
     - runs a wrong clock
     - The difference is kept through a relock, any change of it since the last lock is a slip and
       gates the outputs, and DRIFT_CYCLES (32) flagged cycles in a row without a slip drop lock as
       a slip does.
     - Logic bench case stuck_control_drift (0.1 % and 1 % fast, out_en low at the 34th edge after
       the first flagged cycle, and never high for more than 98 cycles while the fault lasts).
   * - 51
     - In lock only a difference of ±2 was an unlock, so a single slip with fewer than four flagged
       cycles left it at -1. With excursions kept apart from slips by a difference other than zero,
       the next harmless 25 mV step would unlock with the difference off zero, be taken for a slip
       and gate the outputs.
     - interrupts the clock
     - A slip is any change of the difference from its value when lock was last asserted, so one
       slip gates and relocks, and the new lock takes the difference as it then stands.
     - Logic bench cases slip_then_step (a slip, a relock, then 25 mV steps and, because on the
       regulated rail the steps leave every cycle inside the window, a two-cycle lead of fb by 1 ns,
       each keeping out_en high) and slip_after_lock (one slip gates).
   * - 52
     - The ring drew from vdd with no rejection. Through the DC pushing of -1.7 to -2.3 MHz/mV at the
       M = 20 lock point, 1 mV rms of white supply noise from 10 kHz to 125 MHz added about 2.9, 3.2
       and 4.1 ps at tt, ss_hot and ff_cold, so the converter's 5 ps left room for about 0.5 mV rms on
       the supply, and ripple near the loop's bandwidth cost tens of picoseconds.
     - misses random_jitter on a real supply
     - The ring's stages, taps and band gates run from vreg, a regulated rail (ldo.sp) that follows
       the preset ladder's top, and the ladder is itself regulated from a reference core that does
       not follow vdd (bias.sp). The rejection is measured against frequency, and the jitter that
       1 mV rms adds is a row of the project's own.
     - Supply bench (supply_pushing, regulator_margin, rejection from 1 kHz to 1 GHz, start-up and
       headroom at each corner) and the model bench's supply line (supply_jitter).
   * - 53
     - A fast loop on the footer that holds the ring's swing would make the pushing worse. The
       varactors invert from the stage's high level while vctrl is referred to vss, so with the swing
       held the varactor sees a supply step as -ΔVdd on vctrl, and -2.01 MHz/mV at tt would become
       about -3.15 MHz/mV.
     - misses both supply rows, worse than before
     - The top rail is regulated instead, and VMID, the presets and the pump's reference tap are
       shares of the same regulated top, so the varactor's bias, vctrl and the stage's high level
       move together and none with vdd. The tracker stays on the footer, so the two loops act on
       different nodes.
     - Supply bench (supply_pushing, which holds vctrl and vtrack and moves vdd through bias,
       regulator and ring) and the ring bench's rail sensitivity.
