Loop model
==========

The loop model (mahclk/loop.py) is a sampled description of the charge-pump loop at the 250 MHz
reference (T = 4 ns). Its parameters are measured at one corner by the model bench (mahclk/model.py,
with the block measurements in mahclk/blocks.py) and written as params.json in the bench's run folder.
The model gives the crossover and phase margin of every mode after trim, the closed-loop phase-step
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

Two forms of it are evaluated, and the bench prints both margins:

==========================  ====================================================================
Figure                      Loop
==========================  ====================================================================
phase_margin_deg            L(s)·exp(-s·(T/2 + τd)): the continuous loop with half a reference
                            period for the sampling and the divider delay τd. This is the bound
                            that the specification's row holds.
phase_margin_exact_deg      The exact per-cycle loop. The charge of each cycle is an impulse at
                            the reference edge, and fb samples the ring's phase τd before its
                            edge: L(z) = Σ T·l(nT - τd)·z^-n over n ≥ 1, with l(t) the impulse
                            response of L(s). It is built as a discrete state-space system.
==========================  ====================================================================

The crossover rows (crossover_min_mhz, crossover_max_mhz) are those of the continuous form, where |L|
falls through 1. The delay does not change the magnitude, so both forms cross within a few per cent of
each other.

The closed-loop phase-step response (``step_errors``) is the exact per-cycle loop's sequence of
fb-minus-ref errors, one a reference cycle, after the reference moves ahead by the step. It is the
model's side of the comparison with the transistor loop.

Trim
----

The controller counts prescaler pulses, eight for every fb cycle, over W = 256 reference cycles at
the two gain presets (vsel 1 at VMID and vsel 3, the ladder's fourth tap). The exact count is
f·W·8/(M·fref), and the model takes every pair of counts that the two window phases allow (floor and
ceiling of each). The trim is the code 0 to 15 whose (8 + trim)·Δc lies nearest the TARGET register,
the lower code on a tie. TARGET follows from Δc = 8·W·Kv·ΔV/(M·fref) and the set point
Icp·R1·Kv/(2π·M) = 8.9 MHz:

   TARGET = 2π·8.9 MHz·8·W·ΔV / (fref·ILSB·R1) = 596

with the design nominal ΔV = 0.05·VDD (the fourth tap above VMID) and ILSB·R1 = 0.15·VDD·5 kΩ/19.5 kΩ.
Both scale with VDD and with the ladder's header drop, so one value serves every corner. It must
follow bias.sp when rref or the ladder changes (``loop.trim_target``).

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
                      VLO, VHI, and the gain presets vgain_lo and vgain_hi (VMID and the fourth tap)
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
bands, bank           band 0 and the six one-bit bands at VLO, VMID and VHI: period0 and each bit's
                      added period
modes                 each mode's band from the controller's search run step by step on measured rings
                      at VMID, and its curve at 20 mV spacing over VMID ± 0.1 V and the gain presets
====================  ====================================================================================

Rings are read over their last few periods and judged settled when the mean period of the first and
second half of those periods agree within 0.1 %. A ring starts from the saved state of the nearest
point measured before (same band and vtrack first), held through the operating point, because its
regulated ground otherwise needs several nanoseconds to recover from the start. The time step is at
most a fiftieth of the fastest ring's period, as in the ring bench. In a comparison at tt on one band
(schematic, scratch runs of the bench's ring deck) the frequency read this way lay 1.2 % above that of
a run with a ten times shorter step, while the gain over 20 mV agreed within 0.2 %.

Results
-------

The figures below are from the model with its parameters measured on the schematic, by scratch runs of
the bench (``signoff sim`` with the sign-off corners, header and cells, on a configuration that adds the
bench, which signoff/mahclk.toml does not list yet): tt and ss_hot from one run, ff_cold from a second
after a fix to the ring runs' restart. The ring, bias and tracker were first cuts of their new design,
so the figures will move with them.

=========================  ============  ============  ============  ===========
Figure                     tt            ss_hot        ff_cold       Limit
=========================  ============  ============  ============  ===========
crossover_min_mhz          7.60          7.42          7.83          ≥ 6
crossover_max_mhz          10.70         9.90          9.11          ≤ 12
phase_margin_deg           56.6          54.8          56.2          ≥ 50
phase_margin_exact_deg     63.2          61.3          60.8
trim, M = 16 to 24         7 to 2        8 to 4        6 to 1
ILSB (µA)                  5.80          4.71          7.24
divider delay (ps)         93.8          125.8         73.6
lock window (ps)           128.4         185.4         91.4
ring capacitance (fF)      9.6           8.6           12.3
tracker gm (µS), C (pF)    0.102, 40.0   0.081, 48.0   0.132, 32.0
tracker reach down, up     -42 %, +60 %  -42 %, +60 %  -25 %, +60 %
bench CPU (s)              259           232           448
=========================  ============  ============  ============  ===========

At tt and ss_hot the lowest crossover comes from M = 16 with the band landing slow, where the ring's
gain above VMID falls (1.8 GHz/V against 2.0 at VMID), and the highest from the tracker's low end,
where the fine gain over frequency rises. At ff_cold the lowest comes from the tracker's high end and
the highest from a fast landing. The gain counts give Δc of about 50 at M = 24 (34 mV between the gain
presets), so the two window phases often allow two trim codes. At ff_cold the ring stopped before the
tracker reached -42 %, and three of the nine curve runs had to be repeated with the tighter charge
tolerance, which put the bench over its 6 minutes of CPU.
