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
time constant of 29 to 30 µs in these runs. This case is open. The mend belongs to the tracker's
speed or to the case's limit, and neither is in the controller.
