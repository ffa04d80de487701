Loop model
==========

The loop model (mahclk/loop.py) is a sampled description of the charge-pump loop at the 250 MHz
reference (T = 4 ns). Its parameters are measured at one corner by the model bench (mahclk/model.py,
with the block measurements in mahclk/blocks.py) and written as params.json in the bench's run folder.
The model gives the crossover and phase margin of every mode after trim, its closed-loop bandwidth and
peaking, the jitter that the reference's own phase noise adds at the output, the closed-loop phase-step
response, and a time-domain loop advanced one reference cycle at a time, around which the logic bench
closes the controller.

Equations
---------

The pump delivers a charge Icp·(t_fb - t_ref) each reference cycle, with Icp the up or down current of
the trim code. The filter is R1 in series with C1, beside C2, and the ring's own capacitance on vctrl
adds to C2 (C2' below):

   Z(s) = (1 + s·R1·C1) / (s·(C1 + C2')·(1 + s·R1·C1·C2'/(C1 + C2')))

The ring's phase integrates 2π·Kv·vctrl and the divider takes one edge in M. Kv is the local gain of
the mode's band at the control voltage where the loop sits, from its curve at 20 mV spacing. The
tracking path is a second, integrating input to the ring, vtrack' = gm·(vctrl - vmid)/Ct, worth Kt Hz
per volt of vtrack, so the ring answers vctrl with Kv·(1 + ωt/s), ωt = Kt·gm/(Kv·Ct). The open loop is

   L(s) = Icp·Kv·Z(s)·(1 + ωt/s) / (M·s)

L(s) is held as a python-control transfer function (``LoopGain.transfer``). Two forms of it are
evaluated, and the bench prints both margins:

==========================  ====================================================================
Figure                      Loop
==========================  ====================================================================
phase_margin_deg            L(s)·exp(-s·(T/2 + τd)): the continuous loop with half a reference
                            period for the sampling and the divider delay τd. This is the bound
                            that the specification's row holds. A pure delay has no rational
                            form, so the delay is applied to the frequency response, which is
                            held as frequency-response data, control.frd(L(jω)·exp(-jω(T/2 +
                            τd)), ω), on the margin grid below (``bound_response``).
phase_margin_exact_deg      The exact per-cycle loop. The charge of each cycle is an impulse at
                            the reference edge, and fb samples the ring's phase τd before its
                            edge: L(z) = Σ T·l(nT - τd)·z^-n over n ≥ 1, with l(t) the impulse
                            response of L(s). With A, B and C the realisation of L(s) that
                            control.tf2ss gives, it is the discrete state-space system
                            control.ss(Φ, B, c, 0, dt=T), where Φ = expm(A·T) and
                            c = T·C·expm(A·(T - τd)) (``SampledLoop``).
==========================  ====================================================================

The crossover rows (crossover_min_mhz, crossover_max_mhz) are those of the continuous form. The delay
does not change the magnitude, so both forms cross within a few per cent of each other.

The closed-loop phase-step response (``step_errors``) is the exact per-cycle loop's sequence of
fb-minus-ref errors, one a reference cycle, after the reference moves ahead by the step. It is the
response of the closed discrete loop, E(z)/R(z) = 1/(1 + L(z)) (control.feedback), to a step of the
reference at edge 0, read at every reference edge by control.forced_response. It is the model's side
of the comparison with the transistor loop.

Margins
-------

The crossover is the lowest frequency between 1 kHz and half the reference at which |L| falls through
1, and the phase margin is 180° plus the phase of L there. control.stability_margins, called with
returnall, lists every crossing of |L| through 1 with its phase margin. The model keeps the lowest
crossing that it can confirm on the response itself: |L| within 0.1 % of 1, above 1 at a frequency
0.01 % lower and below 1 at one 0.01 % higher. Without returnall control returns the crossing of least
margin, which is a different rule wherever there are several. The margin stops with an error when |L|
at 1 kHz is not above 1, because a crossing below the grid would be missed.

For frequency-response data control solves |L| = 1 on a cubic spline through the points, so the grid
sets the accuracy. It has 100 points a decade from 1 kHz to 0.999 of half the reference (511 points
at 250 MHz). The spline's error falls with the fourth power of the spacing. The table gives the
largest error over the 192 cases of tt against a root found on L itself, on the parameters of the
model bench run of commit cc6029c (``signoff sim signoff/mahclk.toml model --corner tt,ss_hot,ff_cold``,
2026-12-21). At 100 points a decade a case takes about 40 ms of CPU, and the mode cases of
one corner about 35 s, against 14 s with the root search of commit cc6029c (both on a loaded
machine).

=================  ======================  ==================
Points a decade    Crossover (relative)    Phase margin (°)
=================  ======================  ==================
25                 5.5e-6                  1.5e-4
50                 3.5e-7                  9.7e-6
100                2.2e-8                  6.0e-7
200                1.4e-9                  3.8e-8
=================  ======================  ==================

For the discrete system control finds the crossings as the roots of |L(z)|² = 1 on the unit circle
(method poly), with no grid.

The tracked loop has three integrators. Its phase starts near -270° and rises through -180° near
sqrt(ωt/(R1·C1)), at 68 to 231 kHz over the cases of the three corners, where |L| is 465 to 2,969.
control lists that point as a phase crossing with a gain margin far below 1, because the loop is only
conditionally stable there, so the model reads no gain margin. |L| falls steadily through it, and in
every case of the three corners (528 cases, both forms) control returned exactly one crossing of |L|
through 1, which is the one kept. For the discrete system it also lists up to two false phase
crossings below 230 kHz, where the triple pole at z = 1 leaves the roots of its polynomial inexact
(the phase there lies up to 74° from -180°). They touch only the gain margin, and a false crossing of
|L| through 1 from the same source would fail the check on the response.

The model's rows must agree with those of commit cc6029c, which found the crossing by a root search on
L itself and built the exact loop from a canonical form of its own, within 1e-6 relative in every
crossover and 1e-5° in every phase margin. Trims, bands, Kv and the case behind each row must be
identical. On the parameters of the three corners from that model bench run of cc6029c, every case agreed
within 2.5e-8 and 8e-7° in the continuous form and within 8e-10 and 1.1e-8° in the exact form, and the
40 rows that the bench printed at each corner came out the same to their four decimals.

Trim
----

The controller counts prescaler pulses, eight for every fb cycle, over W = 256 reference cycles at
the two gain presets (vsel 1 at VMID and vsel 3, the ladder's fourth tap). The exact count is
f·W·8/(M·fref), and the model takes every pair of counts that the two window phases allow (floor and
ceiling of each). The trim is the code 0 to 15 whose (8 + trim)·Δc lies nearest the TARGET register,
the lower code on a tie. TARGET follows from Δc = 8·W·Kv·ΔV/(M·fref) and the set point
Icp·R1·Kv/(2π·M) = 8.9 MHz:

   TARGET = 2π·8.9 MHz·8·W·ΔV / (fref·ILSB·R1) = 596

with the design nominal ΔV = 0.06·top (the gain tap above VMID) and ILSB·R1 = 0.15·top·5 kΩ/16.3 kΩ,
where top is the bias block's regulated ladder top. Both scale with the top, so one value serves every
corner. Their ratio, 1.304, is within 0.3 % of the 0.05·VDD over 0.15·VDD·5 kΩ/19.5 kΩ that the constant
was set for on vdd, and ``loop.trim_target`` still computes it from those nominal shares of vdd. It must
follow bias.sp when rref or the ladder changes.

Cases behind the rows
---------------------

Each mode M = 16 to 24 is judged on its own band, the band that the controller's search lands on at
this corner. Every case combines one trim that the counts allow, the up or the down current, and one
operating point of the fine path:

=================  ==================================================================================
Point              Kv
=================  ==================================================================================
vmid               local gain at VMID, where the tracker holds the loop
lock               local gain where the band's curve reaches M·fref, before the tracker moves
landing_fast,      local gain where the loop locks when the band lands half the largest step to its
landing_slow       neighbours plus one count of the W = 32 search window off, either way
track_min,         fine gain over frequency at the ends of the tracker's reach (vtrack where the ring
track_max          has moved to 0.58 and 1.60 times its frequency at the preset, held inside the
                   tracker's output range), from the sweep of the M = 20 band, times M·fref
=================  ==================================================================================

crossover_min_mhz and crossover_max_mhz are the lowest and highest crossover over all cases and modes,
and the margins the least.

Closed loop
-----------

The reference's phase reaches the output through the closed loop H = L/(1 + L). The model takes it from
the exact per-cycle loop, H(z) = L(z)/(1 + L(z)) at z = exp(j2πfT), which carries the timing of the
reference edges to that of the fb edges, the ring's phase sampled once a reference cycle
(``closed_loop``, ``closed_loop_cases``). The continuous bound is not used, because its half-period delay
is meant as a bound on the margin and overstates every figure. Between reference edges the ring's phase
follows L(s) itself, and the transfer to it, L(jω)/(1 + L(z)), lies slightly below H(z), so the exact
loop's figures are the larger. The model gave the figures of both other transfers against those of H(z)
as below, over every case of the three corners, on the parameters then committed in mahclk/params from
the model bench run of commit e961a72, on the blocks before the regulated rail:

=========================================  ================  ===============  ====================
Transfer against H(z)                      Bandwidth         Peaking (dB)     Reference jitter
=========================================  ================  ===============  ====================
continuous bound, delay T/2 + τd           +8.8 to +13.1 %   +0.12 to +0.23   +3.2 to +5.9 %
ring's phase between edges                 -2.1 to -1.0 %    -0.06 to -0.01   -2.6 to -1.0 %
=========================================  ================  ===============  ====================

Each figure is taken over the cases behind the crossover rows (every trim the counts allow, both
currents and the six operating points above) and over M = 16 to 24:

======================  ==================================================================================
Figure                  Definition
======================  ==================================================================================
closed_loop_bw_min_mhz  least -3 dB bandwidth, the lowest frequency above 1 kHz at which |H|² falls
                        through 1/2
closed_loop_bw_max_mhz  greatest -3 dB bandwidth
peaking_db              greatest 20·log10|H| from 1 kHz to half the reference
reference_floor_dbc     white phase noise floor of the reference, single sideband (-150 dBc/Hz,
                        ``REFERENCE_FLOOR_DBC``)
reference_jitter_ps     greatest rms jitter that such a reference adds at the output, 10 kHz to 125 MHz
======================  ==================================================================================

The bandwidth is bracketed on the margin grid and then solved on H with a root search. The peak is the
greatest point of the grid, refined by a bounded search between its neighbours. A loop that is 3 dB
down at 1 kHz, or never falls 3 dB below half the reference, stops the bench with an error.

The reference's one-sided phase density is S = 2·10^(L/10) rad²/Hz for a single-sideband level L, and
the jitter it adds is

   σ = sqrt(∫ S·|H(f)|² df) / (2π·fref),  from 10 kHz to 125 MHz

The output's phase is M times that of fb and its period M times shorter, and the post-divider divides
both alike, so neither ratio enters. The integral is that of the random-jitter estimate (mahclk/jitter.py,
100 points a decade, exact for a power law between points), and its upper limit is half the reference.
A flat H would pass 0.318 ps at -150 dBc/Hz. For another white floor the figure scales as
10^((L + 150)/20), so a reference 10 dB noisier adds 3.16 times as much. jitter_ps holds no reference
noise, and the two add in power.

Per-cycle loop
--------------

``CycleLoop`` holds vctrl, the voltage across C1, vtrack, the ring's phase within the divider's count,
the detector's state and the two window flags. Each call of ``step`` advances one reference period,
whose reference edge lies at its start. Between events the filter is solved exactly for a constant
current, and the ring's phase is integrated over 25 ps substeps through the band's curve. The detector
is a three-state machine (up, idle, down) on the reference and fb edges, and the fb edge follows the
divider's count by the divider delay.

===========  ======  ===================================================================================
Input        Unit    Meaning
===========  ======  ===================================================================================
band         code    0 to 63; a 1 bit adds bank capacitance
trim         code    0 to 15; the up and down currents are pump_up_a[trim] and pump_dn_a[trim]
swallow      count   0 to 8, M = 16 + swallow, taken at the next divider count
pump_en      bool    pump enabled; when low vctrl holds, less the ring's leakage
force        bool    filter held at the preset of vsel, reached with the time constant force_tau_s
vsel         code    0 VLO, 1 VMID, 2 VHI, 3 the fourth tap
track_en     bool    tracker integrates, vtrack held to its output range
track_pre    bool    vtrack held at its preset (over track_en)
ref          bool    False leaves the reference edge out of the period
===========  ======  ===================================================================================

===========  ======  ===================================================================================
Output       Unit    Meaning
===========  ======  ===================================================================================
start_s      s       time of the period's reference edge
fb_edges_s   s       fb rising edges inside the period
up_s         s       time that up was high inside the period
down_s       s       time that dn was high inside the period
error_s      s       fb minus ref at this reference edge, from the nearest fb edge known
early, late  bool    dn still high window_s after an fb edge, up still high window_s after a
                     reference edge, each held to its next sample
vctrl, v1    V       control voltage and C1 voltage at the period's end
vtrack       V       tracker output at the period's end
ring_hz      Hz      mean ring frequency over the period
fb_cycles    cycles  fb cycles since the start, with the fraction (eight prescaler pulses each)
===========  ======  ===================================================================================

With small steps the per-cycle loop and the exact sampled loop agree within 0.2 ps on a 20 ps phase
step (tests/test_loop.py).

Parameters
----------

params.json holds one corner, in SI units. Every value is measured by the model bench at that
corner, on the corner's header and cell netlist.

====================  ====================================================================================
Key                   Measurement
====================  ====================================================================================
presets_v             operating point of the bias block for each vsel code (vsel), VMID (vmid tap),
                      VLO, VHI, and the gain presets vgain_lo and vgain_hi (VMID and the gain tap)
r1_ohm, c1_f, c2_f    lf.sp values with the corner's scaling; c2_f includes the vctrl wire
ring_cap_f            the ring's capacitance on vctrl at VMID in the M = 20 band: the charge taken at a
                      20 mV step, over whole ring periods, less the leakage
ring_leak_a           the ring's mean current out of vctrl at VMID, over whole periods
pump_up_a, pump_dn_a  every trim code's pump into vctrl held at VMID, from one bias block whose output
                      current is copied into each pump's mirror diode
divider_delay_s       from the ring edge that launches the count (traced back through the prescaler) to
                      the fb edge, ring, prescaler, swallow and program counters on transistors at 6 GHz
window_s              phase beyond which a window flag sets: the sampling delay of the delayed edge
                      less the time the leading pulse outlasts the lagging edge, mean of late and early
force_tau_s           C1 settling through the preset switch and the ladder, VLO to VHI
track                 gm and input offset from a sweep of vctrl with vtrack held at its preset, the
                      output range where the full output current has halved, the capacitance from a
                      ramp of vtrack, and a sweep of the M = 20 band across vtrack (curve: ring
                      frequency and fine gain over frequency, each relative to the preset; reach_v)
bands, bank           band 0 and the six one-bit bands at 0 V, VLO, VMID, VHI and vdd: period0 and
                      each bit's added period. A band that was not measured takes the bank's sum plus
                      the period by which the measured bands nearest in code miss that sum,
                      interpolated in code
modes                 each mode's band from the controller's search run step by step on measured rings
                      at VMID, and its curve at 20 mV spacing over VMID ± 0.1 V and the gain presets
====================  ====================================================================================

Every ring run holds the ring's rail vreg by a source at the level that the bias block and the ring
regulator set at the corner. Rings are read over their last few periods and judged settled when the mean
period of the first and second half of those periods agree within 0.1 %. A ring starts from the saved
state of the nearest point measured before (same band and vtrack first), held through the operating
point, because its regulated ground otherwise needs several nanoseconds to recover from the start. The
time step is at most a fiftieth of the fastest ring's period, as in the ring bench. In a comparison at tt
on one band (schematic, scratch runs of the bench's ring deck) the frequency read this way lay 1.2 %
above that of a run with a ten times shorter step, while the gain over 20 mV agreed within 0.2 %.

Results
-------

The figures below are from the model with its parameters measured on the schematic, by the model bench of
the CI check run of commit 22847ca (2026-12-23) at the three corners, on the blocks with the ring on its
regulated rail. The closed-loop rows use TARGET 596 and the -150 dBc/Hz reference, and the cold start
runs the controller's RTL with its bias-settle state of 256 cycles.

=======================  ============  ============  ============  =====
Figure                   tt            ss_hot        ff_cold       Limit
=======================  ============  ============  ============  =====
crossover_min_mhz        7.8489        7.8539        8.2904        ≥ 6
crossover_max_mhz        10.1042       10.8602       10.7845       ≤ 12
phase_margin_deg         57.2712       53.0334       56.3216       ≥ 50
phase_margin_exact_deg   63.5474       60.0579       61.2376
closed_loop_bw_min_mhz   11.9094       12.3446       12.5309
closed_loop_bw_max_mhz   15.9377       17.9890       16.7341
peaking_db               1.4744        1.1216        1.9991
reference_jitter_ps      0.1313        0.1348        0.1405
cold_start_us            5.123         5.123         5.123         ≤ 8
ILSB (µA)                5.79          4.98          7.16
divider delay (ps)       78.4          103.5         61.7
lock window (ps)         128.4         185.4         91.4
ring capacitance (fF)    9.30          8.49          11.83
tracker gm (µS), C (pF)  0.200, 40.0   0.130, 48.0   0.379, 32.0
tracker reach down, up   -21 %, +60 %  -42 %, +60 %  -25 %, +60 %
=======================  ============  ============  ============  =====

At every corner the least bandwidth and the greatest peaking come from the case of the lowest crossover,
and the greatest bandwidth and reference jitter from that of the highest crossover.

Each mode's trim, Kv (GHz/V) and crossover (MHz) at VMID with the up current (m16_trim to
m24_kv_ghz_per_v) are below, from the same run.

==  =================  =================  ==================
M   tt                 ss_hot             ff_cold
==  =================  =================  ==================
16  9, 1.9878, 9.2452  8, 2.0658, 9.0599  8, 2.1961, 9.8607
17  7, 2.2844, 8.8645  8, 2.2465, 9.2494  7, 2.4371, 9.6780
18  7, 2.5198, 9.2028  6, 2.6153, 8.9476  6, 2.7820, 9.7357
19  6, 2.8613, 9.2403  6, 2.8582, 9.2293  5, 3.0717, 9.4865
20  6, 3.1072, 9.5072  5, 3.0904, 8.8540  4, 3.4888, 9.4553
21  5, 3.4825, 9.4339  5, 3.3842, 9.1924  4, 3.7630, 9.6869
22  4, 3.7587, 9.0133  4, 3.7244, 8.9500  3, 4.1146, 9.3119
23  4, 4.0616, 9.2902  4, 4.0274, 9.2236  3, 4.5350, 9.7656
24  3, 4.4444, 8.9634  4, 4.2605, 9.3366  3, 4.7978, 9.8878
==  =================  =================  ==================

At tt the lowest crossover comes from M = 17 with the band landing slow and the down current (Kv
2.186 GHz/V against 2.284 at VMID), and the highest crossover and both least margins from M = 18 at the
tracker's high end with the up current. At ss_hot the lowest crossover comes from M = 20 with the band
landing slow and the down current, and the highest crossover and both least margins from M = 17 at the
tracker's high end with the up current. At ff_cold the lowest crossover and both least margins come from
M = 20 with the band landing slow and the down current, and the highest crossover from M = 16 with the
band landing fast and the up current.

The model bench also prints the supply line of the jitter estimate: supply_jitter_ps, the jitter that
1 mV rms of white noise on vdd adds through the ring regulator's measured rejection (row supply_jitter),
and jitter_with_supply_ps, its root-sum-square with jitter_ps. doc/jitter.rst gives the method, and the
bench runs the supply bench's rejection and regulator-noise measurements beside its own steps.

On the blocks before the regulated rail, the model bench of the sign-off run (``make signoff``, that is
``signoff run signoff/mahclk.toml``) on a clean clone of commit e961a72 (2026-12-22) gave crossovers of
8.07 to 10.98 MHz, phase margins of 54.78 to 56.52° (61.23 to 63.07° exact), a cold start of 4.263 to
4.299 µs with the earlier lock rule and a bias-settle state of 64 cycles, and the parameters that
mahclk/params held until they were copied from a model bench run on the present blocks (2026-12-23, the
run that the files name). The model's rows agreed with the root search of commit
cc6029c within the tolerance above on the parameters of that commit's run, and doc/wireload.rst gives
that run's figures with every wire load doubled.
