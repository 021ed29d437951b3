* ============================================================================
* static.spice   static chop state fixture of the dc, trim and model benches
* ============================================================================
* The including deck sets the parameters state (1 or 0) and code (0 to 63)
* ahead of this file. The trim search alters VSTATE in place and sweeps VCODE.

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
* Static chop state, filter lines and trim code through kit cells
* ----------------------------------------------------------------------------
VSTATE STATE 0 {state*vdd}
XBPH1  PH1  STATE VDDL VSS sg13g2_buf_1
XBPH2  PH2  STATE VDDL VSS sg13g2_inv_1
VSON   SON  0 {vdd}
XBS1   S1   SON VDDL VSS sg13g2_buf_1
XBS2   S2   SON VDDL VSS sg13g2_buf_1
XBSH   SH   SON VDDL VSS sg13g2_buf_1
* With code = -1 the six bits follow VCODE, which the trim search sweeps
* from 0 to 127 inside one dc analysis: codes 0 to 63 and back down, so
* the sweep ends on the code where it starts again at the next
* temperature. The other benches hold one code.
.if (code < 0)
VCODE CODE 0 0
BCODE CODEU 0 V = V(CODE) < 63.5 ? V(CODE) : 127 - V(CODE)
BC0 C0 0 V = {vdd}*(floor((V(CODEU)+0.5)/1)  - 2*floor((V(CODEU)+0.5)/2))
BC1 C1 0 V = {vdd}*(floor((V(CODEU)+0.5)/2)  - 2*floor((V(CODEU)+0.5)/4))
BC2 C2 0 V = {vdd}*(floor((V(CODEU)+0.5)/4)  - 2*floor((V(CODEU)+0.5)/8))
BC3 C3 0 V = {vdd}*(floor((V(CODEU)+0.5)/8)  - 2*floor((V(CODEU)+0.5)/16))
BC4 C4 0 V = {vdd}*(floor((V(CODEU)+0.5)/16) - 2*floor((V(CODEU)+0.5)/32))
BC5 C5 0 V = {vdd}*(floor((V(CODEU)+0.5)/32) - 2*floor((V(CODEU)+0.5)/64))
.else
VC0 C0 0 {b0*vdd}
VC1 C1 0 {b1*vdd}
VC2 C2 0 {b2*vdd}
VC3 C3 0 {b3*vdd}
VC4 C4 0 {b4*vdd}
VC5 C5 0 {b5*vdd}
.endif
XBT0 TRIM0 C0 VDDL VSS sg13g2_buf_1
XBT1 TRIM1 C1 VDDL VSS sg13g2_buf_1
XBT2 TRIM2 C2 VDDL VSS sg13g2_buf_1
XBT3 TRIM3 C3 VDDL VSS sg13g2_buf_1
XBT4 TRIM4 C4 VDDL VSS sg13g2_buf_1
XBT5 TRIM5 C5 VDDL VSS sg13g2_buf_1

* ----------------------------------------------------------------------------
* Reference and load
* ----------------------------------------------------------------------------
XDUT  VDD VSS PH1 PH2 S1 S2 SH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VRAW VREF cabvor_analog
XLOAD VREF VSS cabvor_load
.include benches/load.spice

* KLU, because SPARSE stalls in gmin stepping on the extracted core's
* resistor chains at the slow corner.
.options reltol=1e-4 method=gear klu itl1=2000

* Hints for the operating point, and a long first Newton run from them.
* Gmin stepping starts again from zero without the hints, and on the
* schematic core it has ended on the unstable balance with VG at ground
* (stab at fast) or fallen back to a transient start (dc at slow). The
* first run ends on a singular matrix on most dies and costs about 1900
* iterations, but without it die 218 of make mc at tt fell back to a
* transient start.
.nodeset v(xdut.vg)={vdd-0.6} v(xdut.vb)=0.33 v(xdut.va)=0.33 v(vraw)=0.5 v(vref)=0.5
