cabvor tran: chopped output against its own static states
* ============================================================================
* tran.sp   settled output, ripple and current with the phase logic
* ============================================================================

.include cells/cabvor_analog.spice
.include cells/cabvor.spice

* Reset is released while CLK is low. The clock stops after its last pulse,
* with CLK low and the counter in chop state 2, so the run ends in a static
* state 8.75 us long. Each further chop period takes four more pulses. The
* window is the last four chop periods, which the default 73 pulses put at
* periods 12 to 16.
.param trelease = 2.2u
.param clocks   = 73
.csparam tstop  = {1.25u*clocks + 8.75u}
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
* The sources switch in 0.2 ns and the kit buffers shape the edges. With
* 2 ns source edges, or a clock gate in the path, ngspice stopped at a
* clock edge with "timestep too small".
VCLK   CLKRAW 0 PULSE(0 {vdd} 0.625u 0.2n 0.2n 0.6248u 1.25u {clocks})
VRST   RSTRAW 0 PWL(0 0 {trelease} 0 {trelease+0.2n} {vdd})
XBCLK  CLK  CLKRAW VDDL VSS sg13g2_buf_1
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
XLOAD VLOAD VSS cabvor_load
.include benches/load.spice

* ----------------------------------------------------------------------------
* Reset state of the phase logic as a starting guess
* ----------------------------------------------------------------------------
* The PH1/PH2 non-overlap ring is determinate in reset, yet its 22 delay
* cells defeat gmin and source stepping at ss, -20 C. Synthesis writes the
* reset value of each named net of the logic as a .nodeset, which only
* starts the Newton iteration. ngspice ignores a nodeset on a missing node
* with a warning, so tran_post.py rejects a log that holds one.
.include build/phase/cabvor_phase_nodesets.spice

* KLU, because SPARSE stalls in gmin stepping on the extracted core's
* resistor chains at the slow corner.
.options reltol=1e-4 method=gear klu

.control
set num_threads=1
option noinit
set filetype=binary
save v(vref) v(xdut.vraw) v(xdut.ph1) v(xdut.ph2) v(xdut.xanalog.gxa) v(xdut.xanalog.gya) v(xdut.s1) v(xdut.s2) v(xdut.sh) i(vdd) i(vpin)
* A maximum step of 15 ns: with 20 ns the slow corner stopped at a clock
* edge with "timestep too small".
tran 5n $&tstop 0 15n
write tran.raw
rusage all
.endc

.end
