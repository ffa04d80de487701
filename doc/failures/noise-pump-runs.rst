Pump runs of the estimate that did not run
==========================================

The deck of pump currents ran only operating points, and its data file, which every run must write with
two rows or more, came out empty, so the run was refused. It now ends with a short ac sweep that writes
the file.

The on-time run (detector and pump with ref and fb aligned) found no operating point at ff_cold, because the
detector's flip-flops have two. It now starts the detector idle, as between two locked cycles, in the same
way as the pump bench.
