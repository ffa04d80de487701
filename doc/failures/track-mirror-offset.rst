Tracker offset from its mirrors
===============================

The first tracker had plain mirrors of 200 nm devices carrying 30 nA. With vtrack held at the preset
(0.36 V), the copies saw 0.34 to 0.47 V across them against 0.23 V on their diodes, and the vmid
side, which passes two mirrors, gained 7 % where the vctrl side gained 3.5 %. The output then sank
2.3 to 6.4 nA at balance, an input offset of 18 mV at tt and 39 mV at ff with 125 C, which the tracked
loop would have held as a standing error of vctrl. Mirrors of 600 nm only cut it to 18 mV at tt.

Each mirror leg now has a 4 Mohm source resistor, about five times the inverse of its
transconductance, and the offset is 1 to 5 mV at every corner.
