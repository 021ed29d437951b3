cabvor core: averaged VRAW of the drawn core in its loop
* ============================================================================
* core.sp   averaged VRAW of the extracted core
* ============================================================================

.include cells/cabvor_mirror.spice
.include cells/cabvor_ota.spice
.include cells/cabvor_startup.spice
.include cells/cabvor_swapdrv.spice

.param state = 1
.param code  = 32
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
* Static chop state and trim code through kit cells
* ----------------------------------------------------------------------------
VSTATE STATE 0 {state*vdd}
XBPH1  PH1  STATE VDDL VSS sg13g2_buf_1
XBPH2  PH2  STATE VDDL VSS sg13g2_inv_1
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
* Loop around the drawn core
* ----------------------------------------------------------------------------
XMIRROR VDD VG VA VB VRAW IBIAS cabvor_mirror
XCORE   VA VB VRAW XP YP GXA GXF GYA GYF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VSS cabvor_core
XSWAP   VDD VSS PH1 PH2 GXA GXF GYA GYF cabvor_swapdrv
XOTA    VDD VSS VB VA VG PH1 PH2 IBIAS cabvor_ota
XSTART  VDD VSS VG VB cabvor_startup

* wiring between blocks, as in the analog level
XCWVG   VG    VSS cparasitic c=20f
XCWVB   VB    VSS cparasitic c=10f
XCWIN   VA    VSS cparasitic c=8f
XCWVA   VA    VSS cparasitic c=10f
XCWVR   VRAW  VSS cparasitic c=10f
XCWIB   IBIAS VSS cparasitic c=5f
XCWXA   GXA   VSS cparasitic c=10f
XCWXF   GXF   VSS cparasitic c=10f
XCWYA   GYA   VSS cparasitic c=10f
XCWYF   GYF   VSS cparasitic c=10f
XCWP1   PH1   VSS cparasitic c=15f
XCWP2   PH2   VSS cparasitic c=15f

* The extracted core needs KLU. With SPARSE the run at tt met a singular
* matrix at a node inside a resistor chain and stalled in true gmin stepping.
.options reltol=1e-4 method=gear klu itl1=2000

* Hints for the operating point, and a long first Newton run from them.
* Gmin stepping starts again from zero without the hints, and on the
* schematic core it has ended on the unstable balance with VG at ground
* (stab at fast) or fallen back to a transient start (dc at slow).
.nodeset v(vg)={vdd-0.6} v(vb)=0.33 v(va)=0.33 v(vraw)=0.5

.control
set num_threads=1
option noinit

* state 1
op
set p1 = $curplot

* state 2 on the same die
alterparam state = 0
reset
op
set p2 = $curplot

let vraw1 = {$p1}.v(vraw)
let vraw2 = {$p2}.v(vraw)
let vraw_avg   = 0.5*(vraw1 + vraw2)
let vraw_split = abs(vraw1 - vraw2)
echo "vraw_avg = $&vraw_avg"
echo "vraw_split = $&vraw_split"
rusage all
.endc

.end
