Crossing runs
=============

Each block bench was run once outside sign-off at the crossings that the specification's ranges allow, by
the bench command under a scratch header equal to signoff's but for the corner values. These are schematic
figures. The lock bench has not been run at the crossings.

Ring bench
----------

Ring, bias block and tracker of 2026-12-21, the ring bench command run under a scratch header equal to
signoff's but for the corner values (`make crossings` gives the same runs through `signoff sim --at`).
Schematic figures.

==========================================  =======  ========  ===========  ===========  ========
Crossing                                    f_low    f_high    overlap      landing      ILSB
                                            (GHz)    (GHz)     (%)          (mV)         (µA)
==========================================  =======  ========  ===========  ===========  ========
ss, -40 °C, 0.665 V, R and C +20 %          1.69     7.12      89           14.3         4.23
ff, 125 °C, 0.665 V, R and C -20 %          3.65     9.91      353          42.1         6.79
ss, 125 °C, R and C -20 %                   3.33     9.61      145          5.6          6.51
ff, -40 °C, 0.735 V, R and C +20 %          1.96     7.69      325          63.7         4.87
==========================================  =======  ========  ===========  ===========  ========

Every crossing covers 4.0 to 6.0 GHz with the tracker at its preset and a positive landing margin, so the
landing fault of the first ring at ss and -40 °C (-36.9 mV) is gone. The local gain at VMID stays within
±15 % over VMID ± the landing at the three corners but not at ss and -40 °C (23 %) or at ss with R and C
-20 % (19 %), and at ff, -40 °C, R and C +20 % it reaches 3.09 to 6.90 GHz/V. These runs came before the
last two fixes of the ring bench (leakage read over 8 cycles, short runs lengthened rather than coarsened),
which do not change the four figures of the table.

Divider bench
-------------

The divider and pump crossings below ran on the first ring and bias of 2026-12-20 and have not been run
again on the present ones.

==========================================  ============  ================  =============  ===========
Crossing                                    ratio_errors  ratio_errors_rail  count_errors  delay (ps)
==========================================  ============  ================  =============  ===========
ss, -40 °C, 0.665 V, R and C -20 %          0             0                 0              107.8
ff, 125 °C, 0.665 V, R and C +20 %          0             0                 0              90.7
==========================================  ============  ================  =============  ===========

Pump bench
----------

==========================================  ==========================  ============  ==============
Crossing                                    phase error VLO/VMID/VHI    spur (dBc)    window_errors
                                            (ps)
==========================================  ==========================  ============  ==============
ss, -40 °C, R and C +20 %                   -14.5 / 1.8 / 16.9          -44.6         0
ff, 125 °C, 0.665 V, R and C -20 %          -6.6 / 5.4 / 18.0           -34.5         0
ss, 125 °C, R and C -20 %                   -18.8 / -0.8 / 16.0         -45.9         0
ff, -40 °C, R and C +20 %                   -7.0 / 0.8 / 22.8           -40.3         0
==========================================  ==========================  ============  ==============

Phases bench
------------

The first two rows are from 2026-12-20. The third is `signoff sim signoff/mahclk.toml phases --corner
ff_cold --at temp=125 --at vdd=0.665` of 2026-12-21, with the maximum step at a fiftieth of the input
period.

==========================================  ========  ===========  ===========  ============
Crossing                                    gap (ps)  nominal gap  duty (%)     gate errors
==========================================  ========  ===========  ===========  ============
ss, -40 °C, 0.665 V, R and C -20 %          35.04     38.37        50.549       0
ff, 125 °C, 0.665 V, R and C +20 %          29.44     32.24        50.329       0
ff, 125 °C, 0.665 V, R and C -20 %          29.96     32.57        49.664       0
==========================================  ========  ===========  ===========  ============

The phases crossings ran before the gating run's en windows were lengthened (doc/failures/phases-gate-ratio-window.rst).

Drift after calibration
-----------------------

The ring bench holds the drift case in its own row, drift_margin, at every corner: band and trim are
chosen at each of the four supply-temperature ends with the worst landing, for M = 16 and 24, and the
tracker must bring the ring back to M·fref at VMID at the opposite end within its range, with the local
gain there within ±15 % of its value at calibration. The lock bench has not been run at the crossings
(signoff/pending, crossings-lock).
