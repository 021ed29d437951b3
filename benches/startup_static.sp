cabvor startup_static: supply ramp from zero with the choppers held in one state
* ============================================================================
* startup_static.sp   supply ramp from zero, chop state 1 held static
* ============================================================================

* Every leaf is included here, so a configuration that lists one drawn block
* takes the others as schematics. signoff drops the copy of each listed cell.
.include cells/cabvor_core.spice
.include cells/cabvor_mirror.spice
.include cells/cabvor_ota.spice
.include cells/cabvor_startup.spice
.include cells/cabvor_swapdrv.spice
.include cells/cabvor_filter.spice
.include cells/cabvor_analog.spice

.param tramp = 20u
.param code  = 32
.csparam tstop = {tramp + 100u}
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
* Chop state 1, filter switches closed, trim code
* ----------------------------------------------------------------------------
* The kit cells take their inputs from the rail itself, so every control
* line follows the ramp as the phase logic's outputs would in reset. With
* S1, S2 and SH closed, VREF follows VRAW through the filter.
XBPH1 PH1   VDD VDD VSS sg13g2_buf_1
XBPH2 PH2   VDD VDD VSS sg13g2_inv_1
XBS1  S1    VDD VDD VSS sg13g2_buf_1
XBS2  S2    VDD VDD VSS sg13g2_buf_1
XBSH  SH    VDD VDD VSS sg13g2_buf_1
EC0   C0    0   VDD 0   {b0}
EC1   C1    0   VDD 0   {b1}
EC2   C2    0   VDD 0   {b2}
EC3   C3    0   VDD 0   {b3}
EC4   C4    0   VDD 0   {b4}
EC5   C5    0   VDD 0   {b5}
XBT0  TRIM0 C0  VDD VSS sg13g2_buf_1
XBT1  TRIM1 C1  VDD VSS sg13g2_buf_1
XBT2  TRIM2 C2  VDD VSS sg13g2_buf_1
XBT3  TRIM3 C3  VDD VSS sg13g2_buf_1
XBT4  TRIM4 C4  VDD VSS sg13g2_buf_1
XBT5  TRIM5 C5  VDD VSS sg13g2_buf_1

* ----------------------------------------------------------------------------
* Reference and load
* ----------------------------------------------------------------------------
XDUT  VDD VSS PH1 PH2 S1 S2 SH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VRAW VREF cabvor_analog
XLOAD VREF VSS cabvor_load
.include benches/load.spice

* The same options as the chopped start-up bench, whose notes give the
* reasons for KLU, abstol and the shunt.
.options reltol=1e-4 method=gear klu abstol=1e-13 rshunt=1e12

.control
set num_threads=1
option noinit
set filetype=binary
save v(vref) v(vdd)
* Every node starts from zero with uic, as at power-up.
tran 5n $&tstop 0 50n uic
write startup.raw
rusage all
.endc

.end
