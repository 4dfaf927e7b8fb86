* iocell_rxhys_1.sp -- ircap_io__rxhys_1 (Schmitt receiver) hysteresis check.
*
* TEMPLATE: ngspice does not expand environment variables in .lib/.include
* paths, so this deck contains two placeholders that the runner (see
* tests/iocells.test) substitutes before running it:
*   @PDK_ROOT@  -> value of $PDK_ROOT (kit root holding sky130A)
*   @CELLS@     -> absolute path of the repo's cells/ directory
* Run directory must contain a copy of
* $PDK_ROOT/sky130A/libs.tech/combined/spinit named .spiceinit.
* Manual run (repo root):
*   mkdir -p build/cases && cp $PDK_ROOT/sky130A/libs.tech/combined/spinit build/cases/.spiceinit
*   sed -e "s|@PDK_ROOT@|$PDK_ROOT|g" -e "s|@CELLS@|$PWD/cells|g" tests/cases/iocell_rxhys_1.sp > build/cases/rx.sp
*   (cd build/cases && ngspice -b rx.sp)
* Prints lines "RESULT <name> <value>" (volts).
*
* Stimulus: slow triangle on A (0 -> 1.8 V -> 0 in 2 us, ~1.8 mV/ns);
* VTH+ = V(A) where Y rises through VDD/2 (A going up),
* VTH- = V(A) where Y falls through VDD/2 (A going down).

.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@CELLS@/ircap_io__rxhys_1/ircap_io__rxhys_1.spice"
.option scale=1e-6
.temp 25

VPWR vpwr 0 1.8
VA   a    0 PWL(0 0 1u 1.8 2u 0)
XDUT a 0 0 vpwr vpwr y ircap_io__rxhys_1
CL   y 0 5f

.control
  tran 0.5n 2u
  meas tran vthp find v(a) when v(y)=0.9 rise=1
  meas tran vthm find v(a) when v(y)=0.9 fall=1
  meas tran ylow  find v(y) at=50n
  meas tran yhigh find v(y) at=1u
  let hyst = vthp - vthm
  echo "RESULT vth_plus $&vthp"
  echo "RESULT vth_minus $&vthm"
  echo "RESULT hysteresis $&hyst"
  echo "RESULT y_low $&ylow"
  echo "RESULT y_high $&yhigh"
.endc
.end
