Absolute floor of pytest.approx
===============================

``pytest.approx`` accepts any difference below 1e-12 unless told otherwise. Charges in picocoulombs
and delays in picoseconds are of that size, so a charge test still passed with the result halved.
The measurement tests compare through a helper that sets the absolute tolerance to zero and keeps a
relative one.
