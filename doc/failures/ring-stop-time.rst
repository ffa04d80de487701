Time step too small at the stop time
====================================

One band of the first full tt run aborted with a time step too small exactly at its stop time, on
the branch of a band-bit source. The stop time was printed to six digits from a hold time in seconds,
so it lay a hair past the simulator's last regular step and ngspice tried a step of about 1e-24 s.

The hold time of every band run is now rounded up to whole picoseconds, and the stop time and the
vctrl steps are written in picoseconds.
