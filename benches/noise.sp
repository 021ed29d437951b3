cabvor noise: output noise estimate in each static chop state
* ============================================================================
* noise.sp   output noise of each static chop state, an estimate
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
* Supplies
* ----------------------------------------------------------------------------
VDD   VDD   0  {vdd} AC 1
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
* Reference and load
* ----------------------------------------------------------------------------
XDUT  VDD VSS PH1 PH2 S1 S2 SH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VRAW VREF cabvor_analog
XLOAD VREF VSS cabvor_load
.include benches/load.spice

* SPARSE, since KLU breaks .noise in this ngspice.
* A 1 Tohm shunt on every node lets Newton start on the resistor segments
* that an open trim switch leaves floating. Without it SPARSE needs minutes
* of gmin stepping for each operating point.
.options reltol=1e-4 method=gear itl1=2000 rshunt=1e12

* Hints for the operating point, and a long first Newton run from them.
* Gmin stepping starts again from zero without the hints, and on the
* schematic core it has ended on the unstable balance with VG at ground
* (stab at fast) or fallen back to a transient start (dc at slow).
.nodeset v(xdut.vg)={vdd-0.6} v(xdut.vb)=0.33 v(xdut.va)=0.33 v(vraw)=0.5 v(vref)=0.5

.control
set num_threads=1
option noinit

* The filter switches are closed, so VREF sees VRAW through them and the
* hold capacitors. Chopping moves the OTA's flicker noise away from DC and
* the sampling folds wideband noise down, and ngspice models neither, so
* these figures are an estimate, not a measurement of the chopped output.
foreach s 1 0
  alterparam state = $s
  reset

  * 0.1 Hz to 10 Hz, integrated by ngspice
  noise v(vref) VDD dec 10 0.1 10
  let lf_uv = 1e6*onoise_total
  set lf = "$&lf_uv"

  * density at 1 kHz, the first point of the sweep
  noise v(vref) VDD dec 10 1k 10k
  setplot previous
  set pspectrum = $curplot
  let density_nv = 1e9*{$pspectrum}.onoise_spectrum[0]
  set density = "$&density_nv"

  echo "state $s: 0.1 Hz to 10 Hz $lf uVrms, density at 1 kHz $density nV/rtHz"

  * every generator's share at 1 Hz in state 1, split by block in the post
  if $s = 1
    noise v(vref) VDD dec 1 1 10 1
    setplot previous
    write noise_1hz.raw
  end
  if $s = 1
    set density1 = $density
    set lf1 = $lf
  else
    set density2 = $density
    set lf2 = $lf
  end
end

echo "density_1k_nv = $density1"
echo "density_1k_nv_state2 = $density2"
echo "lf_uv_rms = $lf1"
echo "lf_uv_rms_state2 = $lf2"
rusage all
.endc

.end
