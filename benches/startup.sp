cabvor startup: supply ramp from zero with the clock running
* ============================================================================
* startup.sp   supply ramp from zero, then 100 us of chopping
* ============================================================================

.include cells/cabvor_analog.spice
.include cells/cabvor.spice

* The ramp time, the release of RST_N and the first clock edge are parameters,
* so the slow-ramp, late-reset and late-clock cases run the same deck.
.param tramp = 20u
.param trst  = 0
.param tclk  = 0
.param code  = 32
.csparam tstop = {max(tramp, max(trst, tclk)) + 100u}
.param b0 = {floor(code/1)  - 2*floor(code/2)}
.param b1 = {floor(code/2)  - 2*floor(code/4)}
.param b2 = {floor(code/4)  - 2*floor(code/8)}
.param b3 = {floor(code/8)  - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b5 = {floor(code/32) - 2*floor(code/64)}

* ----------------------------------------------------------------------------
* Ramped supply, shared by the reference and its control cells
* ----------------------------------------------------------------------------
VDD   VDD   0  PWL(0 0 {tramp} {vdd})
VSS   VSS   0  0

* ----------------------------------------------------------------------------
* Clock, reset released with the rail, trim code
* ----------------------------------------------------------------------------
* The clock swings with the ramped rail, as a clock from an oscillator on
* the same supply would: a unit pulse scaled by VDD. With a full-swing
* clock above the ramping rail, a sampled die at slow stopped inside the
* ramp with "timestep too small". It switches in 0.2 ns and the kit buffer
* shapes the edge, since slower source edges stopped ngspice at a clock
* edge with "timestep too small".
VCLKU  CLKU   0 PULSE(0 1 {tclk+0.625u} 0.2n 0.2n 0.6248u 1.25u)
BCLK   CLKRAW 0 V = {V(VDD)*V(CLKU)}
VRST   RSTRAW 0 PWL(0 0 {trst+0.1n} 0 {trst+0.3n} {vdd})
XBCLK  CLK  CLKRAW VDD VSS sg13g2_buf_1
XBRST  RST_N RSTRAW VDD VSS sg13g2_buf_1
EC0 C0 0 VDD 0 {b0}
EC1 C1 0 VDD 0 {b1}
EC2 C2 0 VDD 0 {b2}
EC3 C3 0 VDD 0 {b3}
EC4 C4 0 VDD 0 {b4}
EC5 C5 0 VDD 0 {b5}
XBT0 TRIM0 C0 VDD VSS sg13g2_buf_1
XBT1 TRIM1 C1 VDD VSS sg13g2_buf_1
XBT2 TRIM2 C2 VDD VSS sg13g2_buf_1
XBT3 TRIM3 C3 VDD VSS sg13g2_buf_1
XBT4 TRIM4 C4 VDD VSS sg13g2_buf_1
XBT5 TRIM5 C5 VDD VSS sg13g2_buf_1

* ----------------------------------------------------------------------------
* Reference and load
* ----------------------------------------------------------------------------
XDUT  VDD VSS CLK RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VREF cabvor
XLOAD VREF VSS cabvor_load
.include benches/load.spice

* KLU, because SPARSE stalls in gmin stepping on the extracted core's
* resistor chains at the slow corner. Without abstol=1e-13 the tt run
* stopped at the first clock edge after the ramp with "timestep too small",
* and without rshunt=1e12 a sampled die at slow stopped at 10.8 us inside
* the ramp. The shunt loads every node with 1 Tohm, which moved the final
* VREF of that die by 0.11 mV against a run with reltol=5e-5 and no shunt.
.options reltol=1e-4 method=gear klu abstol=1e-13 rshunt=1e12

.control
set num_threads=1
option noinit
set filetype=binary
save v(vref) v(vdd)
* The run starts from zero on every node with uic, as a power-up does. The
* operating point of the unpowered circuit is undetermined, and its
* fallback left the filter's output resistor at an absurd internal voltage.
* A maximum step of 5 ns: with 20 ns the slow corner stopped at a clock
* edge with "timestep too small" on the extracted core, and with 10 ns it
* stopped at 10.7 us, inside the bench's clock buffer, once all six
* blocks were extracted.
tran 5n $&tstop 0 5n uic
write startup.raw
rusage all
.endc

.end
