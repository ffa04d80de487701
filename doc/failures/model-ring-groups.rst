Rings of different speeds in one run
====================================

The model bench first ran up to twelve rings of different bands in one transient to save ngspice
starts. Each ring's edges force short time steps around them, and rings of different speeds put their
edges everywhere, so a run of eleven bands took 9,011 Newton iterations and 48 s of CPU, against
about 1.5 s for one of those rings alone.

A run now holds rings of one band only. At nearby control voltages their edges stay close together
over the few periods of a run, and twelve points of a band's curve cost little more than one.
