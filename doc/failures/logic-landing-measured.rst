Tracker landing on measured parameters
======================================

The logic bench fails track_landing_low and track_landing_high on the parameters copied from the
model bench. The controller of commit cc6029c fails both cases in the same way on the same
parameters, so the cause lies in the plant and in the case's limit, not in the controller.

On the first copy (model bench runs of commit cc6029c) lock was lost 90 and 88 cycles after
track_en rose. At ss_hot the model bench had measured the band of M = 16 (band 22) only from
0.2255 to 0.4255 V, VMID ± 0.1 V, and the model held the last measured frequency beyond those
points, since the bank was measured only at the presets. The case lands the loop 0.15·vdd
(99.75 mV) from VMID, 0.25 mV inside the last point. During acquisition the loop passed the point
and found no gain, and the pump ran vctrl to the rail, where the ring stayed within 0.01 % of the
target. Lock was asserted there, and once track_en rose the tracker pulled the ring away with the
whole rail offset. The model bench of commit f5ffe57 measures the bank at both rails as well,
and on its parameters both cases lock at -99.75 and +98.83 mV and hold lock for 20 µs after
track_en rises, with fb within 3.3 and 12.7 ps (logic bench, tt, 2026-12-21).

They still fail, because vctrl comes back only to -50.05 and +50.87 mV in those 20 µs, against
the case's limit of half the landing (49.9 mV). The measured tracker (81 nS into 48 pF, 46 GHz/V
at ss_hot) is slower than the generated one (583 nS, 11 GHz/V), and vctrl's offset decays with a
time constant of 29 to 30 µs in these runs. The mend belongs to the tracker's speed, not to the
controller or the case.

The tracker's unity gain on those parameters spanned 3.0 kHz (ss_hot, M = 24) to 20.0 kHz (ff_cold,
M = 16), and 6.3 kHz at ss_hot and M = 16, where the case runs. The degeneration resistor of the
tracker's input pair, which sets its transconductance, is now 12 MΩ in place of 20 MΩ (spice/track.sp).
The model bench of commit 3d3a0a3 measures 152.5 nS at tt and 119.6 nS at ss_hot (against 102.2 and
80.8 nS), and the unity gain at ss_hot and M = 16 is 9.3 kHz. On the parameters of that run both cases
pass, with vctrl back to -36.5 and +37.4 mV 20 µs after track_en rises and fb within 4.8 and 12.7 ps
(logic bench, tt, 2026-12-21). The standing offset that a faster tracker brings while C1 follows vctrl
back (design review row 25), (C1 + C2)·ωt·ΔV/(Icp·fref) with a landing ΔV of 0.15·vdd, is 11.1 ps at
the fastest case, ff_cold and M = 16 (30.1 kHz), by that formula on the same parameters. The lock
bench at ff_cold with the new tracker locked with the same settling and a model error of 4.92 % (run
of 3d3a0a3, 2026-12-21).
