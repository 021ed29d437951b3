cabvor tran: chopped output against its own static states
* ============================================================================
* tran.sp   settled output, ripple and current with the phase logic
* ============================================================================

.include cells/cabvor_analog.spice
.include cells/cabvor.spice

* Reset is released while CLK is low. The clock is gated off at tstop, with
* CLK low and the counter in chop state 2, so the run ends in a static state.
.param trelease = 2.2u
.param tstop    = 151.6u
.param code     = 32
.param b0 = {floor(code/1)  - 2*floor(code/2)}
.param b1 = {floor(code/2)  - 2*floor(code/4)}
.param b2 = {floor(code/4)  - 2*floor(code/8)}
.param b3 = {floor(code/8)  - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b5 = {floor(code/32) - 2*floor(code/64)}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD   VDD   0  {vdd}
VDDL  VDDL  0  {vdd}
VSS   VSS   0  0

* ----------------------------------------------------------------------------
* Clock, reset and trim code through kit cells
* ----------------------------------------------------------------------------
VCLK   CLKRAW 0 PULSE(0 {vdd} 0.625u 2n 2n 0.623u 1.25u)
VEN    EN     0 PWL(0 {vdd} {tstop} {vdd} {tstop+2n} 0)
VRST   RSTRAW 0 PWL(0 0 {trelease} 0 {trelease+2n} {vdd})
XGCLK  CLKG CLKRAW EN VDDL VSS sg13g2_and2_1
XBCLK  CLK  CLKG VDDL VSS sg13g2_buf_1
XBRST  RST_N RSTRAW VDDL VSS sg13g2_buf_1
VC0 C0 0 {b0*vdd}
VC1 C1 0 {b1*vdd}
VC2 C2 0 {b2*vdd}
VC3 C3 0 {b3*vdd}
VC4 C4 0 {b4*vdd}
VC5 C5 0 {b5*vdd}
XBT0 TRIM0 C0 VDDL VSS sg13g2_buf_1
XBT1 TRIM1 C1 VDDL VSS sg13g2_buf_1
XBT2 TRIM2 C2 VDDL VSS sg13g2_buf_1
XBT3 TRIM3 C3 VDDL VSS sg13g2_buf_1
XBT4 TRIM4 C4 VDDL VSS sg13g2_buf_1
XBT5 TRIM5 C5 VDDL VSS sg13g2_buf_1

* ----------------------------------------------------------------------------
* Reference and load, the pin current through VPIN
* ----------------------------------------------------------------------------
XDUT  VDD VSS CLK RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VREF cabvor
VPIN  VREF VLOAD 0
CLOAD VLOAD 0 2p
* The load is the input device of a p-input error amplifier, whose tail
* sits about one gate-source voltage above VREF.
VTAIL VTAIL 0 1.0
XLOAD VTAIL VLOAD VTAIL VTAIL sg13_lv_pmos w=4u l=1u

.options reltol=1e-4 method=gear

.control
set num_threads=1
option noinit
set filetype=binary
save v(vref) v(xdut.vraw) v(xdut.ph1) v(xdut.ph2) v(xdut.xanalog.gxa) v(xdut.xanalog.gya) v(xdut.s1) v(xdut.s2) v(xdut.sh) i(vdd) i(vpin)
tran 5n 185u 0 20n
write tran.raw
rusage all
.endc

.end
