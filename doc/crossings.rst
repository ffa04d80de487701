Crossing runs
=============

Each block bench was run once outside sign-off at the crossings that the specification's ranges allow, by
the bench command under a scratch header equal to signoff's but for the corner values. These are schematic
figures. The lock bench has not been run at the crossings.

Ring bench
----------

==========================================  =======  ========  ===========  ===========  ==============  ========
Crossing                                    f_low    f_high    overlap      landing      Kv at VMID      power
                                            (GHz)    (GHz)     (%)          (mV)         (GHz/V)         (mW)
==========================================  =======  ========  ===========  ===========  ==============  ========
ss, -40 °C, 0.665 V, C +20 %                1.355    10.509    308          -36.9        3.31 to 7.37    0.91
ff, 125 °C, 0.665 V, C -20 %                2.242    10.539    1102         70.5         5.00 to 10.97   1.26
ss, 125 °C, R and C -20 %                   1.490    8.123     637          48.6         4.70 to 10.86   0.75
ff, -40 °C, 0.735 V, R and C +20 %          2.440    15.584    732          57.0         3.49 to 7.25    2.20
==========================================  =======  ========  ===========  ===========  ==============  ========

band_landing fails at ss and -40 °C. The varactor threshold rises in the cold, so the curve is nearly flat
between VMID and VHI and the bands near 4 GHz reach only 146 to 156 MHz upward against a landing error of
200 MHz. The case is listed in signoff/pending.

Divider bench
-------------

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

==========================================  ========  ===========  ===========  ============
Crossing                                    gap (ps)  nominal gap  duty (%)     gate errors
==========================================  ========  ===========  ===========  ============
ss, -40 °C, 0.665 V, R and C -20 %          35.04     38.37        50.549       0
ff, 125 °C, 0.665 V, R and C +20 %          29.44     32.24        50.329       0
==========================================  ========  ===========  ===========  ============

The phases crossings ran before the gating run's en windows were lengthened (doc/failures/phases-gate-ratio-window.rst).

Drift after calibration
-----------------------

`make drift` (python3 -m mahclk.drift) chooses the 6.0 GHz band with the lock bench's search at one
supply and temperature, holds it, and reads the ring at VLO, VMID and VHI (0.35, 0.5 and 0.65 of the
supply) at the other. tt devices, nominal R and C, scratch headers outside sign-off; schematic figures
from the run of 2026-12-20.

==============================  ====  ==============================  ============================
Band chosen at                  Band  Then run at                     Ring at VLO, VMID, VHI (GHz)
==============================  ====  ==============================  ============================
0.735 V, -40 °C                 17    0.665 V, 125 °C                 3.421, 4.112, 4.469
0.665 V, 125 °C                 6     0.735 V, -40 °C                 6.924, 9.181, 10.166
0.735 V, 25 °C                  13    0.665 V, 25 °C                  4.386, 5.352, 5.750
==============================  ====  ==============================  ============================

In none of the three cases can the loop reach 6.0 GHz between VLO and VHI after the drift: the supply
alone moves the ring by 11 % at VMID, and supply and temperature together by 31 % down and 53 % up,
against a control range of VLO to VHI of about 1.4 GHz. Review row 14 holds for this design, and the
case stays open in signoff/pending; the ring supply needs regulating or compensating, and a row that
holds the band across the ranges comes with that part.
