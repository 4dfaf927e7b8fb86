* @ID@, the driver turning off (disable.tcl): a second run, to the next input edge, with the output held at its pull rail
* (the pull resistor a short, no load), the current through the short against its value at the edge's start
set @B@_plot = $curplot
alter r@ID@ = @RSHORT@
alter c@ID@ = 0
tran @TMAX@ @T3@ 0 @TMAX@
let @B@_ir = abs(v(@NODE@) - @RAILV@)
meas tran @B@_i0 find @B@_ir at=@T1@
let @B@_in = @B@_ir / @B@_i0
meas tran @B@_g when @B@_in=@FRACTION@ cross=1 td=@T1@
alter r@ID@ = @RPULL@
alter c@ID@ = @LOAD@
setplot $@B@_plot
