* cref port fixture @NAME@: ideal lumped series-then-shunt model (Fig. 1.15
* of the thesis 'Contribution to on-wafer characterization of millimeterwave FD-SOI MOS transistors',
* section 1.5.1 Short-Open De-embedding: the order ircap::deembed::open_short
* is exact for): series R-L from the pad, shunt C at the DUT plane.
.subckt @NAME@ p d
Rser p m @RSER@
Lser m d @LSER@
Cpad d 0 @CPAD@
.ends @NAME@
