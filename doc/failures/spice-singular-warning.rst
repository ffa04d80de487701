Recovered singular matrix taken for a failure
=============================================

The log check treated every mention of a singular matrix as a failed run. With the kit's BSIM-CMG
devices, ngspice prints ``Warning: singular matrix`` at the first operating point of many small
circuits (two or three inverters were enough), then finishes dynamic gmin stepping and simulates
normally. Every such run was rejected although its results were sound.

The pattern now skips lines that begin with ``Warning``. A singular matrix that really ends a run is
still caught, because ngspice then also reports ``Timestep too small`` or ``simulation(s) aborted``.
The log of a clean inverter-pair run on the kit, warning included, is kept as a test case.
