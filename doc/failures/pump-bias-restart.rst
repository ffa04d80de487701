Reference did not restart after power-down
==========================================

The first start-up circuit of the bias block sensed the reference through a small copy of its mirror
(sense) against a subthreshold pull-down gated by the low ladder tap. While pd was high the ladder was
off, the pull-down had no gate drive, and sense stayed at the level it held before. When pd fell, sense
took far longer than the bias settle time to discharge, the kick transistor never turned on, and the
reference stayed at zero: 0.3 nA at tt 40 ns after release against 8.1 uA before power-down.

An nmos driven by pd now clears sense during power-down. After a 50 ns power-down the pump's mirror
gate is back within 2 mV of its settled value (about 5 % in current) 43 ns after release at tt and
50 ns at ss_hot, well inside the 64 reference cycles that the controller allows the bias to settle.
