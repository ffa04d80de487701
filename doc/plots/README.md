# Plots

Generated files; each is written by a bench and copied here by a make target, reduced to a 64-colour
palette by mahclk/png.py. Both are schematic figures at tt from the runs of 2026-12-20.

| File | Generator | Contents |
|---|---|---|
| tuning_tt.png | `make tuning` (ring bench, mahclk/ring.py) | ring frequency of all 64 bands at VLO, VMID and VHI |
| lock_tt.png | `make` (lock bench, mahclk/lock.py) | vctrl and fb's offset from ref in the settling run |
