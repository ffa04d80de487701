# Plots

Generated files; each is written by a bench and copied here by a make target, reduced to a 64-colour
palette by mahclk/png.py. The three circuit plots are schematic figures from the ring bench at tt, the lock bench at tt and the model bench at ss_hot of the CI check run of commit 22847ca (2026-12-23), copied from that run's folders.

| File | Generator | Contents |
|---|---|---|
| tuning_tt.png | `make tuning` (ring bench at tt, mahclk/ring.py) | ring frequency of all 64 bands at VLO, VMID and VHI with the tracker at its preset |
| lock_tt.png | `make` (lock bench at tt, mahclk/lock.py) | vctrl, and fb's offset from ref in the settling run beside the model's |
| phase_noise_ss_hot.png | `make noise` (model bench at ss_hot, mahclk/jitter.py) | phase noise of phi1d by source, from the ring and loop through the feedback divider, post-divider, phase generator and buffers, in the worse of M = 16 and 24 (M = 16, /4), an estimate |
| controller.png | `make flow` (flow bench, then flow/draw.py with the klayout module of $PYTHON_EXE) | the routed controller from the flow's 6_final.gds, metal 1 to 6, RTL of commit 06317d8, 2026-12-22 |
