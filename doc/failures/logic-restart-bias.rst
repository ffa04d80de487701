Restart during bias settling
============================

The first sequencer sent every restart straight to PRESET. A MODE write right after reset, as the
logic bench makes for every mode other than M = 24 and as bring-up code would, then ended BIAS
after a few cycles, and the band search started with the bias reference still settling (the bias
block needs about 50 ns after power-down is released, doc/failures/pump-bias-restart.rst).

A restart now acts only once the sequencer has left OFF and BIAS. The search that follows the
bias reads the new mode anyway, so nothing is lost. The cold start at every M in the logic bench
writes MODE during BIAS and covers the case.
