Tracker swing read one step low
===============================

The bench reads the bottom of the tracker's swing where the sunk current has fallen to half its value
at the preset. Its interpolation passed the two sweep points to numpy's interp in falling order,
which interp does not allow, so it returned the lower sweep point instead of the crossing, 5 mV too
low at every corner. The known-answer case with the half point between two sweep points caught it.
The points are now passed in rising order of current.
