* models_nosection.lib -- DELIBERATE TEST FAULT: a model library without the tt section the
* corner asks for (tests/faults.test): ngspice stops, ircap names why.
.lib ss
.endl ss
