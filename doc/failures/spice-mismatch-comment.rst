Mismatch draw lost behind an inline comment
===========================================

``mismatch_netlist`` appended ``delvtrand={agauss(0,vth_sigma,1)}`` to the end of each transistor
line. Every transistor line in the project carries an inline ``$`` comment, and ngspice drops all that
follows the comment marker, so the draw was discarded and a mismatch run gave exactly the nominal
result without any message.

The draw is now placed ahead of the first end-of-line comment (``;``, ``//``, or ``$`` after a blank or
comma, as ngspice reads them). The end-to-end test runs an inverter pair on the kit with two seeds and
requires both to move its delays away from the nominal run.
