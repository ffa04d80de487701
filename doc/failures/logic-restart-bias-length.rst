Restart case timed on the old bias-settle state
===============================================

The logic bench's restart_calibration case waited 150 reference cycles after reset and expected the
band search by then. With the bias-settle state lengthened from 64 to 256 cycles for the ring
regulator's start-up, the controller was still in BIAS, ignored the restart and the case failed (logic
bench by hand on the working tree, 2026-12-23). The case now waits BIAS_CYCLES + 86 cycles, with
BIAS_CYCLES in the bench matching the sequencer's parameter, and passes.
