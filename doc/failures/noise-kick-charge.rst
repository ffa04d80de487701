Kicks a quarter larger than their charge
========================================

Each kick is a trapezoid of current, 2 ps flat with edges of 0.5 ps, and its height was set to the charge
over the flat part alone. Its area was therefore 1.25 times the charge that the sensitivity was divided
by, so every sensitivity, and the ring's share of the jitter with it, read 25 % high. It showed when the
ring supply's sensitivity from its kicks came out 1.25 times 2π·Kt/gm of the footer at all six corners and
modes, two figures that must agree. The height is now the charge over the flat part and one edge, and a test
integrates the written kicks.
