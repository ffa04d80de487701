Tuning points read from the wrong window
========================================

The ring bench first stepped vctrl through VLO, VMID and VHI in one transient for each band, and found
each voltage's cycles from the hold time of the run. The end bands ran first, and their period guess
was then overwritten with the interpolated one, so their hold time was recomputed and each window
straddled two voltages. Band 0 at VMID read 10.76 GHz against 11.42 GHz from a run held at VMID alone.

Each run kept the hold time that built its deck from then on. The bench now gives every control
voltage its own ring in the deck (see ring-bench-time), so no window depends on a hold time.
