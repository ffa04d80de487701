Locking voltage from an unordered curve
=======================================

``locking_voltage`` interpolated the control voltage for 6.0 GHz with ``np.interp`` over the five
frequencies of the preset curve. ``np.interp`` requires rising sample points and does not check them,
so a curve that bends back, or one that falls, gave a voltage from the wrong segment without any
message. A non-finite frequency gave NaN as the starting voltage of the transistor run.

The function now requires finite points, rising control voltages and rising frequencies, and raises
``MeasureError`` otherwise. A curve that does not rise at the top of the band now stops the lock
bench rather than starting the transistor run from a wrong voltage.
