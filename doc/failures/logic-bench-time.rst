Logic bench time with the per-cycle loop model
==============================================

The logic bench first stepped its own light plant, and all cases ran in 25 s. Once the plant
stepped the project's per-cycle loop model, which integrates the ring phase in 25 ps substeps, a
reference cycle cost about 0.8 ms of model time alone, and the cases took 97 s in one simulation
on a machine loaded with eight ngspice runs, against a budget of 2 minutes.

The cases now run in four simulations side by side on one build, grouped to about equal length,
and the reference-stop case stops the reference four times rather than eight (still every phase
of the marker, two of them with fb at 860 MHz). The bench took 25 to 41 s on the shared machine.
