Loop model
==========

The loop model is not built yet. This page holds the rules that it must keep.

The model is a sampled z-domain description of the loop in Python (numpy, scipy, control): pump charge
per reference cycle, the filter impedance (R1 with C1, and C2), ring phase integration, the divider delay
and the half-cycle sampling delay of the reference. Its parameters come from the block benches at the same
corner: ring frequency against vctrl for every band, pump currents per code (up and down) and the divider
delay.

Capacitance on vctrl
--------------------

The ring's varactors hang on vctrl, so the filter's C2 in the model is C2 of lf.sp plus the ring's own
capacitance there. The behavioural ring of the settling run leaves it out. The lock bench's whole-loop run
gives it: the vctrl step per picosecond of phase offset is Icp over the total capacitance on vctrl
(38.6 µV/ps at ss_hot and 53.4 µV/ps at tt, trim 0, schematic, lock bench run of 2026-12-20). The pump
bench measures the ring's share directly (ring_cap_vlo_ff, ring_cap_vmid_ff, ring_cap_vhi_ff): 549, 227 and
113 fF at tt, up to 756 fF at VLO at ff_cold, against C2 of 0.85 pF, and it falls as vctrl rises, so the
model takes it at the locked voltage. The ring also draws 48 to 416 nA from vctrl (ring_leak_*_na). These
pump bench figures are schematic, from the sign-off run of 2026-12-20.

Ring gain
---------

The gain is taken locally, from the ring's curve measured at closely spaced control voltages (every 20 mV
or closer) from VLO to VHI, and never as the average between VLO and VHI. A varactor curve that is
S-shaped about VMID has both half-range slopes equal to the average while its local slope is some 16 %
above it at VMID and 26 % below it near VLO and VHI. Crossover and phase margin for each mode are computed
with the gain at the control voltage where that mode locks, including the worst band landing at each end.

Trim
----

Each mode's trim is computed from the counts that the controller would read at VLO and VHI, quantised at
both extreme phases of the counting window, so the crossover rows include the count error.

Figures
-------

=====================  ==============================================================
Figure                 Meaning
=====================  ==============================================================
crossover_min_mhz      lowest open-loop crossover over every mode, after trim
crossover_max_mhz      highest open-loop crossover over every mode, after trim
phase_margin_deg       least phase margin over every mode, with the sampling delay
cold_start_us          reset to lock asserted, logic on the model, slowest mode
jitter_ps              integrated random jitter 10 kHz to 125 MHz, estimate
=====================  ==============================================================

The random jitter is an estimate: ring phase noise from the impulse sensitivity (20 to 50 charge kicks in
one transient) and .noise at the cycle's bias points, and pump, bias and R1 noise from .noise, each shaped
by the closed loop. A noiseless transient is never quoted as random jitter.
