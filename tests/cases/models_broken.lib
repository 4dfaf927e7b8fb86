* DELIBERATE TEST FAULT: a model library that does not load (an empty toxe=, an include of no file): tests/pincap.test broken-1.2, launch.test launch-5.1
.lib tt
.model sky130_fd_pr__nfet_01v8 nmos level=54 toxe=
.include no_such_parameters.spice
.endl tt
