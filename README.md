# mahclk

mahclk is the sampling-clock synthesizer of the reconfigurable oversampled ADC in a multi-standard receiver.
It is an integer-N charge-pump PLL that multiplies a 250 MHz reference by M = 16 + S (S = 0 to 8) in a
three-stage inverter ring running at 4.0 to 6.0 GHz, divides the ring by 2, 3 or 4, and delivers four
non-overlapping sampling phases of 1.0 to 3.0 GHz into 100 fF each. It is designed at transistor level on
the ASAP7 FinFETs at 0.7 V ±5 %, -40 to 125 °C, as schematics with ideal resistors and capacitors and
estimated wire loads. Every device is LVT except the ring's three varactors, which are SLVT. Three LVT
attempts on this ring (the presets lower on the ladder, a PMOS varactor, and source and drain biased
through a source follower) each missed a row or left it without margin (doc/failures/ring-lvt-ladder.rst,
ring-lvt-pmos.rst and ring-lvt-follower.rst), and signoff/pending keeps the item with their best figures.

The loop keeps its bandwidth in every corner and mode. The pump current is referenced to a resistor of the
same kind as the filter's R1, so Icp·R1 holds over the ±20 % passive spread, and its 4-bit trim
(Icp = ILSB·(8 + trim)) is set by the controller from the ring's gain counted at two presets about VMID.
After lock a slow tracking path integrates vctrl - VMID and moves the footer that regulates the ring's
ground, so the loop stays at VMID, where its gain was trimmed, while supply and temperature drift.

The ring runs from a regulated rail. Its stages, taps and band switches' gates draw from vreg, which a
regulator of its own (spice/ldo.sp) holds at the top of the bias block's preset ladder, and only its
level shift and drivers draw from vdd. The ladder is itself regulated from a reference core that does not
follow vdd, and VMID, the presets and the pump's reference are shares of its top, so vctrl, the
varactors' bias and the stages' high level move together and none of them with vdd. The ring's supply
pushing falls from about 2 MHz/mV on vdd to the figures of the supply_pushing row below, and the
controller's bias-settle state lasts 256 reference cycles (1.024 µs), which covers the regulator's
start-up.

The controller (rtl/, SystemVerilog, clocked by ref with an APB3 register port) brings the loop up: bias
and rail settle, preset to VMID with the tracker at its preset, a six-step band search on the calibration
counter, the gain count and trim, loop closing, lock detection and then tracking. A loop that has not
locked 4096 reference cycles after closing is calibrated once more, and after a second miss the outputs
stay gated with acquire_fail set in STATUS. Lock is dropped only by a cycle slip or by 32 reference
cycles in a row outside the lock window, so a supply step or ripple inside the ±5 % range, which moves
the phase without a slip, only sets the excursion bit in STATUS and keeps the outputs running. The
controller's bench closes it around the loop model on parameters that the model bench measured at each
corner (mahclk/params, written by `python3 -m mahclk.params copy`, which names the run). Those parameters
were measured on the present blocks by a model bench run at the three corners (2026-12-23), and the ring's
supply pushing comes from the supply bench. doc/controller.rst is its reference page, and it also
describes the controller's layout by the stock OpenROAD flow on the ASAP7 cells, the flow bench and
`make flow`, with the routed design's timing, area and power.

```
 ref ─►┌─────┐ up  ┌──────┐ icp ┌─────────┐ vctrl ┌──────────────┐ ring ┌─────────┐ fout ┌────────────┐ ┌────────┐ phi1 phi2
       │ pfd ├────►│  cp  ├────►│   lf    ├───┬──►│ ring, 3 inv  ├──┬──►│ postdiv ├─────►│ nonoverlap ├►│ clkbuf ├─► phi1d phi2d
  fb ─►│ win ├────►│ trim │     │ R1 C1 C2│   │   │ varactor+bank│  │   │ /2 /3 /4│      └────────────┘ └────────┘ 100 fF each
   ▲   └──┬──┘ dn  └──▲───┘     └──▲──────┘   │   └──────▲───────┘  │   └─────────┘
   │      │ early, late            │ presets  │  ┌───────┴┐ vtrack  │
   │  ┌───┴─┐         │            │          └─►│ track  │ footer  │
   │  │bias ├─────────┴────────────┴────────────►│ ∫ vmid │         ▼
   │  └─────┘                                    └────────┘   ┌──────────┐   ┌─────────┐
   │                                                      pre ┌─┤prescaler │──►│ swallow │ S = 0..8
   │                                                          │ │ 2/3 TSPC │◄──│ progcnt │ /8
   │                                    calcnt (12 bit) ◄─────┘ └──────────┘   └────┬────┘
   └─────────────────────────────────────── fb = ring / (16 + S) ◄──────────────────┘
```

## Results

Every figure below is from the schematic (transistors, pre-layout) or from the model on parameters
measured on the schematic, by the named bench at the named corner, from the CI check run of commit
22847ca (`.ci/run` on a fresh clone with an empty HOME, 2026-12-23, 77.7 minutes on 8 cores, SIGNOFF PASS
with 28 of 28 items and 4 of 4 faults), unless the row says otherwise.

Corners are tt (0.70 V, 25 °C), ss_hot (0.665 V, 125 °C, R and C +20 %) and ff_cold (0.735 V, -40 °C, R
and C -20 %). The CI run of `signoff run` measures all of them again on every landing, and its report
(build/signoff/mahclk/report.json) is the authority.

The column "wire = 2" gives each row's figure at the corner where its margin was least with every wire
load doubled, the stand-in for a layout that ASAP7 cannot give an analog block (`make wireload` targets
on clean trees of commits 6520adb for the ring, supply, divider and pump benches and 22847ca for the
phases, lock and model benches, whose blocks are the same, 2026-12-23). Every row held at wire = 2 at
every corner but static_phase_error at ss_hot, 50.09 ps against 50 ps, set at VLO where the pump's
mismatch is greatest. The band overlap at ss_hot (30.0 % against 30 %) and the landing margin at ss_hot
(0.76 mV) keep almost no margin there. doc/wireload.rst gives every corner, the margins at both wire
loads and how far each moved. The runs at the crossings of the specification's ranges
(doc/crossings.rst) cover the ring, supply and pump benches on the present blocks, and at ss_cold also the divider,
phases and lock benches and the model bench, which stopped on its preset deck there. The band landing
misses at ss, 125 °C with R and C -20 % (-5.44 mV); the other benches there are of the earlier blocks.

| Row | Limit | tt | ss_hot | ff_cold | wire = 2 | Bench and source |
|---|---|---|---|---|---|---|
| ring_low_edge, f_low_ghz | ≤ 4.0 GHz | 2.497 | 2.026 | 3.311 | 3.240 ff_cold | ring, schematic |
| ring_high_edge, f_high_ghz | ≥ 6.0 GHz | 8.340 | 7.629 | 9.417 | 6.914 ss_hot | ring, schematic |
| band_overlap, overlap_pct | ≥ 30 % | 141 | 85 | 256 | 30.0 ss_hot | ring, schematic |
| band_landing, landing_margin_mv | ≥ 0 mV | 13.9 | 9.1 | 33.9 | 0.76 ss_hot | ring, schematic |
| drift_margin (own row) | ≥ 0 | 0.3518 | 0.0270 | 0.7093 | 0.128 ss_hot | ring, schematic |
| supply_pushing (own row), pushing_abs_mhz_per_mv | ≤ 0.23 MHz/mV | 0.022 | 0.19 | 0.0037 | 0.165 ss_hot | supply, schematic, M = 20 lock point, vctrl and vtrack held, vdd ± 10 mV through bias, regulator and ring, against -2.01, -1.72 and -2.32 MHz/mV for the ring on vdd |
| regulator_margin (own row), loop_pm_min_deg | ≥ 45° | 85.5 | 94.7 | 80.1 | 80.0 ff_cold | supply, schematic, the ring regulator's loop at 0.1, 0.3 and 0.6 mA |
| (no row) dc_rejection |  | 0.00063 | 0.091 | -0.00075 | 0.091 ss_hot | supply, schematic, dvreg/dvdd at 0.15 mA, the ring's draw, vdd ± 20 mV |
| (no row) headroom_mv |  | 123 | 101 | 163 | 101 ss_hot | supply, schematic, vdd less vreg at 0.6 mA, at the corner's vdd (0.665 V at ss_hot) |
| (no row) startup_ns |  | 910 | 834 | 352 | 905 tt | supply, schematic, pd released to vreg within 1 %, against the 1,024 ns bias-settle state |
| divider_ratios, ratio_errors | 0 | 0 | 0 | 0 | 0 at every corner | divider, schematic |
| divider_ratios_rail, ratio_errors_rail | 0 | 0 | 0 | 0 | 0 at every corner | divider, schematic |
| static_phase_error, phase_error_ps | ≤ 50 ps | 28.5 | 43.6 | 32.3 | 50.09 ss_hot (missed) | pump, schematic |
| reference_spur, spur_dbc | ≤ -32 dBc | -54.0 | -66.1 | -56.8 | -44.6 ff_cold | pump, schematic, ring gain of band 0 |
| lock_window, window_errors | 0 | 0 | 0 | 0 | 0 at every corner | pump, schematic |
| nonoverlap_gap, gap_ps (20 seeds) | ≥ 15 ps | 31.4 | 43.8 | 24.5 | 31.6 ff_cold | phases, schematic with mismatch |
| half_rate_duty, duty_pct (stretch) | 48 to 52 % | 50.36 | 50.64 | 50.29 | 50.69 ss_hot | phases, schematic with mismatch |
| (no row) rise_max_ps, fall_max_ps | | 26.00, 22.85 | 46.88, 38.21 | 14.49, 13.52 | 48.69, 39.70 ss_hot | phases, 20 to 80 % into 100 fF, slowest of the four phases over 20 seeds |
| (no row) skew_fall_min_ps, _max_ps | | 4.86, 8.34 | 5.74, 11.28 | 4.39, 6.50 | 5.12 ff_cold, 15.08 ss_hot | phases, phi1d behind phi1 and phi2d behind phi2 on the falling edge, over 20 seeds |
| crossover_low, crossover_min_mhz | ≥ 6 MHz | 7.85 | 7.85 | 8.29 | 7.08 ss_hot | model, every M after trim |
| crossover_high, crossover_max_mhz | ≤ 12 MHz | 10.10 | 10.86 | 10.78 | 10.95 ff_cold | model, every M after trim |
| phase_margin, phase_margin_deg | ≥ 50° | 57.3 | 53.0 | 56.3 | 54.1 ss_hot | model, Tref/2 sampling delay and divider delay |
| (model) phase_margin_exact_deg |  | 63.5 | 60.1 | 61.2 | 60.8 ss_hot | model, exact per-cycle loop |
| (model) closed_loop_bw_min_mhz, _max_mhz | | 11.91, 15.94 | 12.34, 17.99 | 12.53, 16.73 | 10.97 ss_hot, 17.04 ff_cold | model, exact per-cycle loop, -3 dB of the reference-to-output phase transfer, every M after trim |
| (model) peaking_db |  | 1.47 | 1.12 | 2.00 | 2.06 ff_cold | model, as above, greatest over the modes |
| (model) reference_jitter_ps |  | 0.131 | 0.135 | 0.141 | 0.142 ff_cold | model, added by a reference with a -150 dBc/Hz white floor, 10 kHz to 125 MHz, worst mode |
| cold_start, cold_start_us | ≤ 8 µs | 5.12 | 5.12 | 5.12 | 5.12 tt | model bench: controller RTL on Icarus around the model, slowest M, bias-settle state of 256 cycles |
| random_jitter, jitter_ps | ≤ 5 ps | 2.65 | 3.43 | 2.33 | 3.28 ss_hot | estimate of phi1d from .noise and impulse sensitivity: ring, ring regulator, loop, feedback divider, post-divider at /4, phase generator and buffers, worst of M = 16 and 24, vdd quiet, model bench |
| supply_jitter (own row), supply_jitter_ps | ≤ 1 ps | 0.119 | 0.385 | 0.084 | 0.317 ss_hot | estimate, model bench: 1 mV rms of white noise on vdd, 10 kHz to 125 MHz, through the measured rejection, worst mode, kept apart from jitter_ps |
| lock_typical, lock_corners, locked | 1 | 1 | 1 | 1 | 1 at every corner | lock, settling run and transistor run |
| model_agreement, model_error_pct | ≤ 20 % | 4.87 | 4.99 | 3.08 | 5.86 ss_hot | lock, model against the settling runs and run B, every block on its own supply source for the power by block |
| power, power_mw | ≤ 15 mW at tt | 1.370 | 1.189 | 1.636 | 1.436 tt | lock, transistor run (ring at 6 GHz, /2, four phases into 100 fF); by block in doc/datasheet.rst |
| logic_bench, failures | 0 at tt | 0 | | | not run | logic, controller RTL on Icarus around the model on the parameters of the three corners (present blocks, pushing of the regulated rail), 33 cases with the bring-up's six |
| logic_reset, unknown_outputs | 0 at tt | 0 | | | not run | logic, reset test with fb stopped |
| (no row) relock_us | | 0.548 | | | not run | logic, one reference edge missing in lock, worst of the three corners' plants and the marker's four phases; out_en low 0.528 µs at most |
| (no row) step_outside_cycles | | 0 | | | not run | logic, cycles outside the lock window after a ±35 mV supply step in lock, worst of the three plants at M = 16 and 24, outputs kept |
| (no row) largest_step_mv, largest_ripple_mv | | 200, 70 | | | not run | logic, largest supply step and 5 MHz ripple amplitude tried that kept the outputs running on all three plants at M = 16 and 24, the largest sizes tried, on plants that know nothing of the regulator's headroom |
| (no row) drift_gate_cycles | | 70 | | | not run | logic, vctrl stuck with fb 0.1 % fast to out_en low |
| flow_violations, violations | 0 | 0 | | | not run | flow: routed controller, DRC and antenna |
| setup_slack, setup_slack_ps | ≥ 0 ps | 265.35 | | | not run | flow: own OpenSTA at the slow and fast Liberty with a 5 % derate, worse of the two (slow) |
| hold_slack, hold_slack_ps | ≥ 0 ps | 18.69 | | | not run | flow: as above, worse of the two (fast) |
| (no row) bringup_start_us | | 5.376 | | | not run | logic, the bring-up program through the register block, slowest of 27 starts at every M and post-divider code on the tt and on the ss_hot plant |
| (no row) bringup_relock_us | | 3.860 | | | not run | logic, reference stopped for 2 µs while the bring-up watches lock, from its return to lock |

## Quick start

On a fresh machine with the tools listed under Setup, two commands serve:

```
make        # the bring-up program, and closed-loop lock at tt with its plot in doc/plots/lock_tt.png
make test   # pytest cases of the measurement code, the model and the bring-up against broken buses
```

Both create build/venv on first use and install into it the Python packages that the benches and tests
import: numpy, scipy, control, matplotlib, pillow, pytest and cocotb. `make` then builds the bring-up
program into build/bringup and runs the lock bench at tt, and `make test` runs the tests in tests/.

## Notes on the results

The ring regulator holds vreg at 0.580, 0.582 and 0.573 V at tt, ss_hot and ff_cold (ring bench). Its
rejection from vdd is -23, -7 and -35 dB at 1 MHz, -24, -24 and -27 dB at 10 MHz and -40, -41 and -36 dB
at 100 MHz, and its loop crosses over at 9 to 98 MHz (supply bench). ss_hot is its weakest corner, where
the pass has about 100 mV across it at 0.665 V and the DC rejection is 0.091 against 0.00063 at tt. From
the release of pd the rail settles within 1 % after 910, 834 and 352 ns, inside the 1,024 ns bias-settle
state but with only 114 ns to spare at tt. The regulator's own noise is a line of the random jitter (ring
regulator, 0.99 to 1.16 ps at M = 16), and 1 mV rms of white supply noise adds the supply_jitter row,
kept apart from jitter_ps, which takes vdd as quiet (jitter_with_supply_ps 2.648, 3.448 and 2.336 ps).
On the model's plants every supply step tried, up to ±200 mV, and every 5 MHz ripple tried, up to
±70 mV, kept the outputs running (logic bench), and these are the largest sizes that the bench tries.
doc/datasheet.rst, section Supply rejection, gives every figure.

In the same CI run the first settling run settled 151.5, 39.5 and 107.5 ns after closing and held 93, 121
and 104 cycles at tt, ss_hot and ff_cold. Run B counted 24 ring cycles in every fb cycle and its vctrl
step rose 58.9, 49.2 and 82.4 µV per ps of lag (r² 0.995, 0.999 and 0.994). The model came within 2.91,
0.94 and 2.35 % of the first settling run, 4.87, 4.99 and 3.08 % of the second, and 2.92, 1.35 and 2.84 %
of run B's slope. At ff_cold the operating point of both settling runs does not converge, even with gmin
stepped, and they start from given voltages.

The model's gain at VMID of each mode's band is 1.99 to 4.80 GHz/V over the three corners (1.99, 3.11 and
4.44 GHz/V at M = 16, 20 and 24 at tt): a fixed varactor's gain rises with the square of the ring
frequency, so the 1.5:1 span of M cannot fit a 2:1 window of gain, and the trim takes up the rest (8 +
trim from 17 at M = 16 to 11 at M = 24 at tt). After lock the tracker re-centres vctrl with a unity gain
of 6.9, 16.9 and 45.3 kHz at M = 20 (ring bench, ss_hot, tt and ff_cold), well below the loop's
crossover. On the regulated rail the ring's local gain at VMID moves by 14.23, 9.91 and 11.42 % over VMID
± the landing at tt, ss_hot and ff_cold (ring bench), within the plan's ±15 %, and signoff/pending keeps
the item for the crossings and doubled wire loads, which were run only on the earlier blocks.

With the ring on vdd the doubled wire loads took most from the ring's top and the band overlap: at ss_hot
the fastest band fell from 7.81 to 6.99 GHz, and ring_high_edge still held while the ring kept 0.86 of
that speed. An extracted ring runs at 0.45 to 0.8 of its bare schematic, so the ring's top is the first
row that a drawn layout puts at risk, and it should be laid out first. On the regulated rail the ring's
top at ss_hot is 7.63 GHz at wire = 1. With every wire load doubled the divider at first lost its /3 and
its reload at the rail at all three corners; the prescaler and program counter were mended for it
(doc/failures/divider-rail-doubled-load.rst). The benches at the crossings of the specification's ranges
(doc/crossings.rst) locked and met their rows there on the earlier blocks.

Plots, schematic, on the present blocks, each copied from the CI check run of commit 22847ca
(2026-12-23): doc/plots/tuning_tt.png (every band at VLO, VMID and VHI with the tracker at its preset,
ring bench at tt; `make tuning`), doc/plots/lock_tt.png (vctrl and fb's offset in the settling run at tt;
`make`) and doc/plots/phase_noise_ss_hot.png (phase noise of phi1d by source, estimate, model bench at
ss_hot in the worse mode, M = 16 with the post-divider at /4; `make noise`).

signoff/pending lists every row that is not met or not built, with its reason.

## Integration

doc/datasheet.rst is the reference manual for a user of the IP: modes, ports, registers, start-up
sequence, electrical characteristics over the corners, power by block, jitter by source, supply rejection
and the limitations. The analog top is the subcircuit pll in spice/pll.sp and the controller is
mahclk_ctrl in rtl/. Both run from one 0.7 V supply, the ring's regulated rail lies inside the analog
top, the reference drives ref and refclk, and each controller output drives the analog pin of the same
name (force_en drives force). The SoC reaches the controller through its APB3 port on the reference
clock. The bring-up code in bringup/ (C++17, `make bringup`) programs a mode, waits for lock and handles
a failed search, a failed acquisition and a lost reference through a bus callback, and doc/bringup.rst
describes it.

## Sign-off

`signoff` is a required tool, and `signoff run signoff/mahclk.toml` is the project's sign-off. Its last
line gives the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is
listed in signoff/pending. signoff/mahclk.limits.toml is a copy of the locked limits and is never edited here
(`make limits` refreshes it from the lock).

## Setup

The machine needs ngspice 45, Icarus Verilog 13, the ASAP7 kit under $PDK_ROOT (models/osdi/bsimcmg.osdi
and models/ngspice), signoff, Python 3.11 with venv, GNU make and g++ with C++17. The flow bench also needs Yosys,
OpenROAD and OpenROAD-flow-scripts with its asap7 platform at $FLOW_HOME, and `make flow` draws its plot
with the klayout module of $PYTHON_EXE. `make` and `make test` are given under Quick start.

`make tuning` redraws the tuning curves at tt, `make noise` the phase noise by source at ss_hot,
`make signoff` runs the whole sign-off, and `make -j4 crossings` runs the ring, divider, pump, phases, lock and
model benches at the four crossings of the specification's ranges side by side (outside CI, into
build/crossings). `make -j6 wireload` runs every bench but the logic bench at the three corners with every
wire load doubled (outside CI, into build/wireload, with each bench's log, a BENCH-failed.txt where it
failed and a stamp naming the run), then writes doc/wireload.rst from those runs and the sign-off's own at
wire = 1 (`make signoff` first; WIRELOAD_SINGLE names another run folder). It costs about as much as a
sign-off. `.ci/run` runs `make test` and `signoff run` and prints signoff/pending. `make flow` runs the
controller's flow bench alone and draws the routed layout (doc/controller.rst, section Layout flow).

Every ngspice process of every bench first takes one of the machine's cores, a lock file in
$TMPDIR/mahclk-ngspice-cores (mahclk/spice.py, core()), so that all the benches that signoff runs at once
never start more ngspice processes than there are cores, and a core that one bench leaves idle goes to
another. A free core goes to the bench that started first among those waiting, so the benches end in
signoff's order and free its places for the later ones. The model bench yields: its runs count as
started long after any other bench's, because no bench waits on it, while the lock benches, which signoff
starts after it, hold the sign-off's longest runs. Each of the logic bench's eight Icarus simulations
takes a core the same way. MAHCLK_WORKERS limits a bench run by hand to fewer.

## Calibration

The controller sets the band and trim; the model and lock benches run the same steps on the measured
blocks. The band is found by a binary search at VMID, counting prescaler pulses over 32 reference cycles
with the tracker at its preset (a count above 8·32 keeps the bit under test), and the nearer of the final
code and its slower neighbour is kept. The trim is the code for which (8 + trim) times the count
difference between VMID (0.415 of the ladder's regulated top) and the gain tap 0.06 of the top above it,
over 256 cycles, lies nearest TARGET = 596. ILSB is 0.15 of the top over rref = 16.3 kΩ (5.60 µA at tt,
4.84 at ss_hot, 6.87 at ff_cold, ring bench of the CI run above), so Icp·R1 stays a fixed share of the top
over the passive spread, and the tap step and ILSB·R1 keep the ratio they had as shares of vdd, so TARGET
is unchanged.

## Lock bench

`python3 -m mahclk.lock` (bench `lock`) runs in the 3.0 GHz mode, M = 24 with the ring divided by 2:

1. the model bench's block measurements at this corner (benches share no results), the controller's band
   search for M = 24 and the trim from the quantised gain counts;
2. an op run of the bias block, the ring regulator, the tracker and the pump, whose node voltages start
   the transistor runs
   (the whole loop has no operating point of its own, because of the divider's dynamic flops);
3. run A, 9 ns of the whole loop on transistors with the pump off, for fb's timing and the divider delay,
   beside the settling runs;
4. two settling runs: detector, pump, filter, bias and tracker on transistors, ring and divider behavioural
   (spice/behavioural/ringdiv.sp, fitted to this corner's curve, the tracker's slope, the ring's
   capacitance and leakage on vctrl, and the divider delay), closed at 5 ns with fb 1 ns late for 130
   reference cycles, and with fb 0.75 ns early for 40. In the second the reference starts at 3.5 ns, so
   that the run starts with fb far from an edge and fb's first edge meets the detector ahead of the
   reference's. The first has settled when 64 cycles in a row end inside 80 ps. A settling run whose
   operating point does not converge starts instead from the bias point and the preset (uic), and the
   second serves only the comparison, so where it fails the comparison is left out;
5. run B, every block on transistors with the tracker enabled for ten reference cycles, started from the
   locking voltage with ref placed 80 ps ahead of fb's second edge and the pump held off until the
   detector pairs the edges as in lock. It needs 24 ring cycles in every fb cycle, and a pump correction
   of the right sign: the step of vctrl across each pump pulse (averaged over whole ring periods) must
   rise with fb's lag along a fitted line with r² of at least 0.7. Runs A and B leave out the
   calibration counter's ripple chain, which a low en holds still while locked (288 of the loop's 1,129
   transistors); its clock gate and clear buffer stay in, so pre keeps its load;
6. the comparison: the model's phase-step response against both settling runs, and its vctrl step per
   picosecond of lag against run B's fitted slope, each as a share; model_error_pct is the worst.

`locked = 1` only when the first settling run has settled and run B holds both rules. The comparison is
printed only where every part could be made. Every run starts with a charge tolerance of 1e-16. A run of
the whole loop starts with a 5 ps maximum step, and one that stops with a time step too small runs again
at 2 ps, then with a tolerance of 1e-17 at 2 ps and 1 ps, and run B starts where run A ended
(doc/failures/lock-transistor-time-step.rst). The settling runs hold the truncation error seven times
tighter (trtol = 1) and start with a 20 ps maximum step; one that stops goes to 5 ps at the default
truncation error, then to 1e-17 at 5 ps, 2 ps and 1 ps, and one started from given voltages begins at
1e-17 and 5 ps (doc/failures/lock-settling-step.rst).

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | the reference manual: design, modes, ports, registers, start-up, characteristics, supply rejection, limitations |
| doc/bringup.rst | the bring-up code: interface, sequence, failure handling, bridge and cases |
| doc/design_review.rst | faults found in the plan, their fixes and the runs that cover them |
| doc/controller.rst | the controller: ports, registers, sequence, lock rule, clock crossings, bench cases and layout flow |
| doc/model.rst | the loop model: equations, parameters, trim from counts and the rows it prints |
| doc/jitter.rst | the random-jitter estimate from impulse sensitivity and .noise |
| doc/simulator_rate.rst | measured ngspice rate, bench CPU and sign-off run time |
| doc/crossings.rst | the benches run at the crossings of the specification's ranges |
| doc/faults.rst | the planted faults, the row that catches each and its figure with the slip |
| doc/wireload.rst | every row and the figures that set one, at wire = 1 and with every wire load doubled (generated) |
| doc/failures/ | a note for each design failure met, with cause and fix |

The design follows the clock synthesizer described in M. Castro et al., "Phase locked loop-based clock
synthesizer for reconfigurable analog-to-digital converters", Analog Integrated Circuits and Signal
Processing, 2021, section 3, and M. B. Castro, "Reconfigurable sigma delta modulator for analog-to-digital
converters in multi-standard wireless receivers in 65-nm process" (master's dissertation, University of
Campinas, 2022), section 3.4.
