* ircap pin capacitance, small-signal (AC) method
* cell @CELL@ (@NETLIST_KIND@ netlist), kit @KIT@, corner @CORNER@: @VDD@ V, @TEMP@ C
* Each fixture is a two-port: port 1 the input pin, port 2 the output, both
* tied to DC sources (the pin at its bias, the output at its DC level), the
* other inputs held in a sensitising state.  Copy "a" excites port 1, copy
* "b" port 2, so one AC analysis gives Y11, Y21 (from a) and Y12, Y22 (from
* b): Yij = -i(Vj source)/1 V.  The control block repeats the analysis at
* each bias of the pin and writes the port currents to ac_<bias>.txt.
* To rerun it: ngspice -b @DECK@ (with .spiceinit here).

* models: the kit's library file and corner section
@MODELS@
* the netlists under test
@INCLUDES@
.temp @TEMP@
* supply; vbias is the pin's DC level, changed by the control block
Vvdd vdd 0 @VDD@
.param vbias=@VBIAS0@

* fixtures
@FIXTURES@

.control
set wr_singlescale
foreach b @BIASES@
  alterparam vbias = $b
  reset
  ac dec @PPD@ @FSTART@ @FSTOP@
  wrdata ac_{$b}.txt @VECTORS@
end
let ircap_ac_done = 1
print ircap_ac_done
.endc
.end
