* @ID@: @CELL@ output, @EDGE@ edge, as a Thevenin source fitted from its
* tables at input transition @SLEW@ s: a @D@ s ramp behind @R@ ohm
V@ID@ @ID@_s 0 PWL(0 @V0@ @TA@ @V0@ @TB@ @V1@)
R@ID@ @ID@_s @ID@_z @R@
C@ID@ @ID@_z 0 @LOAD@
