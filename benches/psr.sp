cabvor psr: averaged VREF over the whole supply range
* ============================================================================
* psr.sp   supply rejection at trim codes 32, 0 and 63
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
XLOAD VREF VSS cabvor_load
.include benches/load.spice

* KLU, because SPARSE stalls in gmin stepping on the extracted core's
* resistor chains at the slow corner.
.options reltol=1e-4 method=gear klu itl1=2000

* The sweep starts at the top of the range with hints for the operating
* point and a long first Newton run from them. A failed operating point
* falls back to a transient start, which can end before the start-up
* releases and leave a false first point.
.nodeset v(xdut.vg)=0.82 v(xdut.vb)=0.32 v(xdut.va)=0.32 v(vraw)=0.5 v(vref)=0.5

.control
set num_threads=1
option noinit
set ends = 1000

* 13 supply points per state, 20 mV apart, at the middle and both end codes
foreach c 32 0 63
  alterparam code = $c
  alterparam state = 1
  reset
  dc VDD 1.32 1.0799 -0.02
  set p1 = $curplot
  alterparam state = 0
  reset
  dc VDD 1.32 1.0799 -0.02
  set p2 = $curplot

  let average = ({$p1}.v(vraw) + {$p2}.v(vraw))/2
  let spread  = vecmax(average) - vecmin(average)
  let rejection = 20*log10(0.24/spread)
  let high_mv = 1000*average[0]
  let low_mv  = 1000*average[length(average)-1]
  echo "code $c: averaged VRAW $&low_mv mV at 1.08 V, $&high_mv mV at 1.32 V"
  if $c = 32
    echo "psr_db = $&rejection"
    let supply = {$p1}.v(vdd)
    wrdata psr_sweep.txt supply average
  end
  if $c = 0
    echo "psr_code0_db = $&rejection"
  end
  if $c = 63
    echo "psr_code63_db = $&rejection"
  end
  if $c <> 32
    if rejection < $ends
      set ends = "$&rejection"
    end
  end
end

echo "psr_ends_db = $ends"
rusage all
.endc

.end
