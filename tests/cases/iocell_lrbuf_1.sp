* iocell_lrbuf_1.sp -- ircap_io__lrbuf_1 (level-restoring buffer) check.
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
* Source IN drives node A of the buffer through an nfet pass gate (gate at
* VDD), which alone can only bring A up to about VDD - Vth(body effect).
* A reference copy of the same pass gate drives a plain inverter (no keeper)
* to show the degraded level: V(a_ref).
* IN: 0 -> 1.8 V at 10 ns, back to 0 at 210 ns.

.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@CELLS@/ircap_io__lrbuf_1/ircap_io__lrbuf_1.spice"
.option scale=1e-6
.temp 25

VPWR vpwr 0 1.8
VIN  in 0 PWL(0 0 10n 0 10.1n 1.8 210n 1.8 210.1n 0)
* pass gates (w/l in scale units: um)
XPG  in   vpwr a     0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPGR in   vpwr a_ref 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDUT a 0 0 vpwr vpwr x ircap_io__lrbuf_1
CL   x 0 5f
* reference: plain inverter, same size as the buffer's first stage
XRN  nref a_ref 0    0    sky130_fd_pr__nfet_01v8     w=1.0  l=0.15
XRP  nref a_ref vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

.control
  tran 0.1n 400n
  meas tran a_high     find v(a)     at=200n
  meas tran x_high     find v(x)     at=200n
  meas tran a_ref_high find v(a_ref) at=200n
  meas tran a_low      find v(a)     at=390n
  meas tran x_low      find v(x)     at=390n
  echo "RESULT a_high $&a_high"
  echo "RESULT x_high $&x_high"
  echo "RESULT a_ref_high $&a_ref_high"
  echo "RESULT a_low $&a_low"
  echo "RESULT x_low $&x_low"
.endc
.end
