Plant bands between measured codes
==================================

The loop model gave an unmeasured band the bank's sum of bits, period0 plus the added period of each
set bit, while a measured band followed its own points. On the measured parameters of ss_hot (model
bench, commit cc6029c, 2026-12-21) the sum ran 4.9 ps short of the measured band 13 and 7.5 ps short of
band 15, so the unmeasured band 14 came out at 5,055 MHz at VMID, faster than band 13 at 5,011 MHz. The
controller's search on the plant then kept band 14 for M = 20, 54.9 MHz from the target, where band 13
lay 10.9 MHz from it, and the cold start of the model bench failed its own check
(cold_start_cases_passed = 0) although its time met the row.

An unmeasured band now takes the bank's sum plus the period by which the measured bands nearest in
code, below and above, miss it, interpolated in code. Band 14 then runs at 4,902 MHz, and the cold
start at ss_hot passes at every M in 4.343 µs (controller RTL of cc6029c on Icarus around the same
parameters).

The same parameters held the bank only between VLO and VHI, and the plant's ring was flat beyond
them. The logic bench cases that land the band 0.15·vdd from VMID locked with vctrl at the rail and
lost lock 90 cycles after tracking started. The model bench now measures the bank at both rails as
well.
