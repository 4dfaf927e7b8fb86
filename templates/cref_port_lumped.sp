* cref port fixture @NAME@: ideal lumped shunt-then-series model, the one
* open-short de-embedding assumes: shunt C at the pad, series R-L to the
* DUT plane.
.subckt @NAME@ p d
Cpad p 0 @CPAD@
Rser p m @RSER@
Lser m d @LSER@
.ends @NAME@
