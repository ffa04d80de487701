Start-up run that stopped on the release of pd at ff_cold
=========================================================

The supply bench's start-up transient released pd in 0.1 ns with a 0.5 ns maximum step. At tt and
ss_hot it ran, but at ff_cold the power-down inverter's output (xbias.pdb) rang under trapezoidal
integration and the run ended in a time step too small 2 ns after the release (hand probe decks of bias
and regulator, 2026-12-23). A 10 ns fall at the same step runs at every corner, and so does a 2 ns
fall at a 0.1 ns step. The bench now lets pd fall over 10 ns and stops at 4 µs, long enough for the
rail's 0.6 to 0.75 µs start-up.
