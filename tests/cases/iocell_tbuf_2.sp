* iocell_tbuf_2.sp -- ircap_io__tbuf_2 (tri-state driver) enable / high-Z check.
*
* TEMPLATE: ngspice does not expand environment variables in .lib/.include
* paths, so this deck contains two placeholders that the runner (see
* tests/iocells.test) substitutes before running it:
*   @PDK_ROOT@  -> value of $PDK_ROOT (kit root holding sky130A)
*   @CELLS@     -> absolute path of the repo's cells/ directory
* Run directory must contain a copy of
* $PDK_ROOT/sky130A/libs.tech/combined/spinit named .spiceinit.
* Prints lines "RESULT <name> <value>" (volts).
*
* Z is loaded by 100 kohm to a 0.9 V mid-rail source (plus 10 fF).
* Phases (A, TE_B): 0-100n (0,0) 100-200n (1,0) 200-300n (0,1) 300-400n (1,1)
* Enabled: Z must reach the rails; disabled: Z follows the resistor to 0.9 V.

.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@CELLS@/ircap_io__tbuf_2/ircap_io__tbuf_2.spice"
.option scale=1e-6
.temp 25

VPWR vpwr 0 1.8
VMID vmid 0 0.9
VA   a   0 PWL(0 0 100n 0 100.1n 1.8 200n 1.8 200.1n 0 300n 0 300.1n 1.8)
VTE  teb 0 PWL(0 0 200n 0 200.1n 1.8)
XDUT a teb 0 0 vpwr vpwr z ircap_io__tbuf_2
RL   z vmid 100k
CL   z 0 10f

.control
  tran 0.1n 400n
  meas tran z_en_low   find v(z) at=90n
  meas tran z_en_high  find v(z) at=190n
  meas tran z_hiz_a0   find v(z) at=290n
  meas tran z_hiz_a1   find v(z) at=390n
  echo "RESULT z_en_low $&z_en_low"
  echo "RESULT z_en_high $&z_en_high"
  echo "RESULT z_hiz_a0 $&z_hiz_a0"
  echo "RESULT z_hiz_a1 $&z_hiz_a1"
.endc
.end
