cabvor stab: OTA loop gain at VG by two-injection probe
* ============================================================================
* stab.sp   loop phase margin at trim codes 0, 31, 32 and 63
* ============================================================================

* Every leaf is included here, so a configuration that lists one drawn block
* takes the others as schematics. signoff drops the copy of each listed cell.
.include cells/cabvor_core.spice
.include cells/cabvor_mirror.spice
.include cells/cabvor_ota.spice
.include cells/cabvor_startup.spice
.include cells/cabvor_swapdrv.spice

.param state = 1
.param code  = 32
.param itest = 0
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
* Loop blocks as in cabvor_analog, with the probe between OTA and VG
* ----------------------------------------------------------------------------
XMIRROR VDD VG VA VB VRAW IBIAS cabvor_mirror
XCORE   VA VB VRAW XP YP GXA GXF GYA GYF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VSS cabvor_core
XSWAP   VDD VSS PH1 PH2 GXA GXF GYA GYF cabvor_swapdrv
XOTA    VDD VSS VB VA OTAOUT PH1 PH2 IBIAS cabvor_ota
XSTART  VDD VSS VG VB cabvor_startup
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

* The probe's voltage source carries the DC path, and the current source is
* injected on the VG side. The loop gain follows from the two runs below.
VPROBE  OTAOUT VG DC 0 AC {1-itest}
IPROBE  0 VG DC 0 AC {itest}

* Hints for the operating point, and a long first Newton run from them.
* Gmin stepping starts again from zero without the hints, and on the
* schematic core it has ended on the unstable balance with VG at ground
* (stab at fast) or fallen back to a transient start (dc at slow).
.nodeset v(VG)={vdd-0.5} v(VB)=0.3 v(VA)=0.3 v(VRAW)=0.5

* KLU, because SPARSE stalls in gmin stepping on the extracted core's
* resistor chains at the slow corner.
.options reltol=1e-4 method=gear klu itl1=2000

.control
set num_threads=1
option noinit
set worst = 1000
set unlocked = 0

foreach c 0 31 32 63
  foreach s 1 0
    alterparam code = $c
    alterparam state = $s
    alterparam itest = 0
    reset
    ac dec 20 10 100meg
    set pv = $curplot
    alterparam itest = 1
    reset
    ac dec 20 10 100meg
    set pc = $curplot

    let kk   = {$pv}.i(vprobe)*{$pc}.v(vg) - {$pc}.i(vprobe)*{$pv}.v(otaout)
    let tl   = kk/(1 - kk)
    let tdb  = db(tl)
    let tph  = 180/pi*cph(tl)
    let dcdb = tdb[0]
    meas ac ugf when tdb=0 fall=1
    meas ac phu find tph at=ugf
    let pm = 180 + phu
    let ugf_khz = ugf/1e3
    echo "code $c state $s: dc loop gain $&dcdb dB, crossover $&ugf_khz kHz, margin $&pm deg"
    if $c = 32
      if $s = 1
        wrdata loop_gain.txt tdb tph
      end
    end
    if pm < $worst
      set worst = $&pm
    end
    if dcdb < 30
      set unlocked = 1
    end
  end
end

* A locked loop has about 50 dB of DC gain. Far less means that the
* operating point is not the locked state, so no margin is printed.
if $unlocked
  echo "an operating point is off the locked state, no margin given"
else
  echo "pm_deg = $worst"
end
rusage all
.endc

.end
