Tracker term beside the behavioural ring's curve
================================================

The behavioural ring of the settling run took vtrack as a second input by adding the tracker's term
to its curve in one B-source, ``pwl(v(vctrl), ...) + kt*(v(vtrack)-vtpre)``. ngspice stopped at
parsing ("the internal check of parse tree failed", then "parameter value out of range or the
wrong type"), because it accepts pwl in a B-source only as the whole expression. The curve now
drives a node of its own (curve_ghz), and a second B-source adds the tracker's term to it. A
two-cycle settling run at tt then ran (scratch run, schematic).
