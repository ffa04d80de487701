# mahclk

mahclk is the sampling-clock synthesizer of the reconfigurable oversampled ADC in a multi-standard receiver.
It is an integer-N charge-pump PLL that multiplies a 250 MHz reference by M = 16 + S (S = 0 to 8) in a
three-stage inverter ring running at 4.0 to 6.0 GHz, divides the ring by 2, 3 or 4, and delivers four
non-overlapping sampling phases of 1.0 to 3.0 GHz into 100 fF each. It is designed at transistor level on
the ASAP7 LVT FinFETs at 0.7 V ±5 %, -40 to 125 °C, as schematics with ideal resistors and capacitors and
estimated wire loads.

The pump current is referenced to a resistor of the same kind as the filter's R1, so Icp·R1 holds over the
±20 % passive spread, and its 4-bit trim (Icp = ILSB·(8 + trim)) is set from the measured ring gain so that
the loop keeps its bandwidth in every corner and mode.

```
 ref ─►┌─────┐ up  ┌──────┐ icp ┌─────────┐ vctrl ┌──────────────┐ ring ┌─────────┐ fout ┌────────────┐ ┌────────┐ phi1 phi2
       │ pfd ├────►│  cp  ├────►│   lf    ├──────►│ ring, 3 inv  ├──┬──►│ postdiv ├─────►│ nonoverlap ├►│ clkbuf ├─► phi1d phi2d
  fb ─►│     ├────►│ trim │     │ R1 C1 C2│       │ varactor+bank│  │   │ /2 /3 /4│      └────────────┘ └────────┘ 100 fF each
   ▲   └──┬──┘ dn  └──▲───┘     └──▲──────┘       └──────────────┘  │   └─────────┘
   │      │ early, late            │ force, vsel (presets)           ▼
   │  ┌───┴─┐         │            │                          ┌──────────┐   ┌─────────┐
   │  │bias ├─────────┴────────────┘                          │prescaler │──►│ swallow │ S = 0..8
   │  └─────┘                                           pre ┌─┤ 2/3 TSPC │◄──│ progcnt │ /8
   │                                                        │ └──────────┘   └────┬────┘
   │                                    calcnt (12 bit) ◄───┘                     │
   └─────────────────────────────────────── fb = ring / (16 + S) ◄────────────────┘
```

## Results

Every figure below is from the schematic (transistors, pre-layout), measured by the named bench at the named
corner with `signoff sim signoff/mahclk.toml BENCH` on 2026-12-20, unless the row says otherwise. Corners are tt (0.70 V,
25 °C), ss_hot (0.665 V, 125 °C, R and C +20 %) and ff_cold (0.735 V, -40 °C, R and C -20 %). The CI run of
`signoff run` measures all of them again on every landing, and its report (build/signoff/mahclk/report.json)
is the authority.

| Row | Limit | tt | ss_hot | ff_cold | Bench and source |
|---|---|---|---|---|---|
| ring_low_edge, f_low_ghz | ≤ 4.0 GHz | 1.878 | 1.094 | 3.223 | ring, schematic |
| ring_high_edge, f_high_ghz | ≥ 6.0 GHz | 11.414 | 8.118 | 15.594 | ring, schematic |
| band_overlap, overlap_pct | ≥ 30 % | 633 | 420 | 1085 | ring, schematic |
| band_landing, landing_margin_mv | ≥ 0 mV | 45.4 | 34.2 | 69.6 | ring, schematic |
| divider_ratios, ratio_errors | 0 | 0 | 0 | 0 | divider, schematic |
| divider_ratios_rail, ratio_errors_rail | 0 | 0 | 0 | 0 | divider, schematic |
| static_phase_error, phase_error_ps | ≤ 50 ps | 15.3 | 18.3 | 16.8 | pump, schematic |
| reference_spur, spur_dbc | ≤ -32 dBc | -33.6 | -48.9 | -36.3 | pump, schematic, ring gain of band 0 |
| lock_window, window_errors | 0 | 0 | 0 | 0 | pump, schematic |
| nonoverlap_gap, gap_ps (20 seeds) | ≥ 15 ps | 30.4 | 42.9 | 23.1 | phases, schematic with mismatch |
| half_rate_duty, duty_pct (stretch) | 48 to 52 % | 50.35 | 50.64 | 49.75 | phases, schematic with mismatch |
| lock_typical, lock_corners, locked | 1 | 1 | 1 | 1 | lock, settling run and transistor run |
| (lock) settling time after closing with fb 1 ns late | | 39.5 ns | 31.5 ns | 83.5 ns | lock, settling run (behavioural ring and divider) |
| (lock) vctrl step per ps of lag, r² of the line | | 53.4 µV, 0.996 | 38.6 µV, 0.999 | 76.4 µV, 0.995 | lock, transistor run |
| power, power_mw | ≤ 15 mW at tt | 2.42 | 1.72 | 3.59 | lock, transistor run (ring at 6 GHz, /2, four phases into 100 fF) |
| crossover, phase margin, cold start, jitter, model agreement | | not built | | | the loop model is not built |
| logic bench, reset, flow | | not built | | | the controller is not built |

The ss_hot ring figures come from the ring bench command run outside signoff with a header equal to
signoff's, because the signoff run of that bench then stopped at its time limit, which has since been raised.

Plots, schematic, tt: doc/plots/tuning_tt.png (all 64 bands at VLO, VMID and VHI, from the ring bench;
`make tuning`) and doc/plots/lock_tt.png (vctrl and fb's offset in the settling run; `make`).

signoff/pending lists every row that is not met or not built, with its reason.

## Sign-off

`signoff` is a required tool, and `signoff run signoff/mahclk.toml` is the project's sign-off. Its last
line gives the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is
listed in signoff/pending. signoff/mahclk.limits.toml is a copy of the locked limits and is never edited here
(`make limits` refreshes it from the lock).

## Setup

The machine needs ngspice 45, Icarus Verilog, the ASAP7 kit under $PDK_ROOT (models/osdi/bsimcmg.osdi and
models/ngspice), signoff, Python 3.11 and GNU make. The Python packages are numpy, pillow,
matplotlib and pytest. Two commands serve on a fresh machine:

```
make        # closed-loop lock at tt, with its plot in doc/plots/lock_tt.png
make test   # pytest cases of the measurement code
```

`make tuning` redraws the tuning curves at tt (doc/plots/tuning_tt.png), and `make signoff` runs the whole
sign-off. `.ci/run` installs the Python packages into build/venv, runs `make test` and `signoff run`, and prints
signoff/pending.

## Loop presets

With no controller yet, the lock bench sets the band and trim as the controller will. The band is found by a
binary search at VMID for 6.0 GHz (M = 24): a ring above the target keeps the bit under test, and the nearer of
the final code and its slower neighbour is kept. The trim is 2π·M·8.9 MHz / (ILSB·R1·Kv) - 8, rounded and held
to 0 to 15, where Kv is the band's gain between VLO and VHI and ILSB·R1 is 40 mV at 0.7 V, scaled with the
supply. At tt this gives band 12 and trim 0 (Kv 8.04 GHz/V); at ss_hot band 3 and trim 0 (10.0 GHz/V), at ff_cold band 31 and trim 0 (7.20 GHz/V). The ring's gain in its locking bands is
3.3 to 11 GHz/V, far above the 1.5 to 2.5 GHz/V that ILSB was sized for, so the trim sits at its floor and the
crossover is higher than planned (see signoff/pending).

## Lock bench

`python3 -m mahclk.lock` (bench `lock`) runs in the 3.0 GHz mode, M = 24 with the ring divided by 2:

1. the band search and trim above, and a five-point tuning curve of the chosen band;
2. an op run of the bias block and the pump, whose node voltages start the two transistor runs (the
   whole loop has no operating point of its own, because of the divider's dynamic flops);
3. run A, 9 ns of the whole loop on transistors with the pump off, for fb's timing and the divider delay;
4. the settling run: detector, pump, filter and bias on transistors, ring and divider behavioural
   (spice/behavioural/ringdiv.sp, fitted to the curve of step 1 and the delay of step 3), closed at 5 ns
   with fb 1 ns late and run for 100 reference cycles. It has settled when 64 cycles in a row end
   inside 80 ps;
5. run B, every block on transistors for ten reference cycles, started from the locking voltage with
   ref placed 40 ps ahead of fb's second edge. It needs 24 ring cycles in every fb cycle, and a pump
   correction of the right sign: the step of vctrl across each pump pulse (averaged over whole ring
   periods) must rise with fb's lag along a fitted line with r² of at least 0.7.

`locked = 1` only when the settling run has settled and run B holds both. The behavioural ring puts no
load on vctrl, while the ring's varactors add capacitance there, so the settling run's dynamics are
those of the filter alone; the loop model, when built, is to be fitted against run B and the
whole-transistor response (model_agreement, pending).

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | faults found in the plan, their fixes and the runs that cover them |
| doc/simulator_rate.rst | measured ngspice rate and bench run times |
| doc/controller.rst | rules for the controller, not built yet |
| doc/model.rst | rules for the loop model, not built yet |
| doc/failures/ | a note for each design failure met, with cause and fix |

The design follows the clock synthesizer described in M. Castro et al., "Phase locked loop-based clock
synthesizer for reconfigurable analog-to-digital converters", Analog Integrated Circuits and Signal
Processing, 2021, section 3, and M. B. Castro, "Reconfigurable sigma delta modulator for analog-to-digital
converters in multi-standard wireless receivers in 65-nm process" (master's dissertation, University of
Campinas, 2022), section 3.4.
