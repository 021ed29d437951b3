cabvor psr: averaged VREF over the whole supply range
* ============================================================================
* psr.sp   supply rejection from a 20 mV sweep of VDD
* ============================================================================

.include cells/cabvor_analog.spice

.param state = 1
.param code  = 32
.param b0 = {floor(code/1)  - 2*floor(code/2)}
.param b1 = {floor(code/2)  - 2*floor(code/4)}
.param b2 = {floor(code/4)  - 2*floor(code/8)}
.param b3 = {floor(code/8)  - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b5 = {floor(code/32) - 2*floor(code/64)}

* ----------------------------------------------------------------------------
* Supply, swept below, shared by the reference and its control cells
* ----------------------------------------------------------------------------
VDD   VDD   0  {vdd}
VSS   VSS   0  0

* ----------------------------------------------------------------------------
* Static chop state, filter lines and trim code
* ----------------------------------------------------------------------------
* Bench levels follow the swept rail, so the cells see full-swing inputs.
ESTATE STATE 0 VDD 0 {state}
XBPH1  PH1  STATE VDD VSS sg13g2_buf_1
XBPH2  PH2  STATE VDD VSS sg13g2_inv_1
XBS1   S1   VDD   VDD VSS sg13g2_buf_1
XBS2   S2   VDD   VDD VSS sg13g2_buf_1
XBSH   SH   VDD   VDD VSS sg13g2_buf_1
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
XDUT  VDD VSS PH1 PH2 S1 S2 SH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VRAW VREF cabvor_analog
CLOAD VREF 0 2p
* The load is one input device of a p-input error amplifier. Its source and
* body are fed by half of a 2 uA tail, so they sit one source-gate voltage
* above its gate, as in the next stage.
ITAIL 0     VTAIL 1u
XLOAD VSS   VREF VTAIL VTAIL sg13_lv_pmos w=4u l=1u

.options reltol=1e-4 method=gear

.control
set num_threads=1
option noinit

* 13 supply points per state, 20 mV apart
dc VDD 1.08 1.3201 0.02
set p1 = $curplot
alterparam state = 0
reset
dc VDD 1.08 1.3201 0.02
set p2 = $curplot

let average = ({$p1}.v(vraw) + {$p2}.v(vraw))/2
let points  = length(average)
let spread  = vecmax(average) - vecmin(average)
let psr_db  = 20*log10(0.24/spread)
let low_mv  = 1000*vecmin(average)
let high_mv = 1000*vecmax(average)
echo "supply points per state: $&points"
echo "averaged VRAW from $&low_mv mV to $&high_mv mV"
echo "psr_db = $&psr_db"
rusage all
.endc

.end
