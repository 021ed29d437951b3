* ============================================================================
* cabvor_ota.spice   chopped two-stage Miller error amplifier
* ============================================================================

.subckt cabvor_ota VDD VSS INP INN OUT PH1 PH2 IBIAS

* ----------------------------------------------------------------------------
* Bias chain
* ----------------------------------------------------------------------------
XMB1  IBIAS IBIAS VSS  VSS  sg13_lv_nmos w=2u  l=4u          $ unit load device, sets the NMOS bias at 1 uA
XMB2  BIASP IBIAS VSS  VSS  sg13_lv_nmos w=2u  l=4u          $ 1:1 copy into the PMOS diode
XMB3  BIASP BIASP VDD  VDD  sg13_lv_pmos w=4u  l=4u          $ PMOS unit, weak inversion for tail headroom

* ----------------------------------------------------------------------------
* Input chopper
* ----------------------------------------------------------------------------
XSI1  GATE1 PH1   INP  VSS  sg13_lv_nmos w=0.5u l=0.13u      $ gate-only load, small to limit injection
XSI2  GATE2 PH1   INN  VSS  sg13_lv_nmos w=0.5u l=0.13u      $ as XSI1
XSI3  GATE1 PH2   INN  VSS  sg13_lv_nmos w=0.5u l=0.13u      $ as XSI1
XSI4  GATE2 PH2   INP  VSS  sg13_lv_nmos w=0.5u l=0.13u      $ as XSI1

* ----------------------------------------------------------------------------
* Input pair and load
* ----------------------------------------------------------------------------
XMT   TAIL  BIASP VDD  VDD  sg13_lv_pmos w=8u  l=4u  ng=2    $ two PMOS units, 2 uA tail
XM1   DRAIN1 GATE1 TAIL TAIL sg13_lv_pmos w=16u l=1u         $ weak inversion, Vsg 0.42 V at the slow corner
XM2   DRAIN2 GATE2 TAIL TAIL sg13_lv_pmos w=16u l=1u         $ as XM1
XML1  DRAIN1 LOADG VSS VSS  sg13_lv_nmos w=2u  l=4u          $ NMOS unit at 1 uA, long for output resistance
XML2  DRAIN2 LOADG VSS VSS  sg13_lv_nmos w=2u  l=4u          $ as XML1

* The load's diode moves with the input chopper, so the load mismatch is
* chopped along with the pair offset.
XSD1  LOADG PH1   DRAIN2 VSS sg13_lv_nmos w=0.5u l=0.3u      $ diode switch, L above minimum for hot leakage
XSD2  LOADG PH2   DRAIN1 VSS sg13_lv_nmos w=0.5u l=0.3u      $ as XSD1
XSO1  STAGE1 PH1  DRAIN1 VSS sg13_lv_nmos w=0.5u l=0.3u      $ output select, carries no DC current
XSO2  STAGE1 PH2  DRAIN2 VSS sg13_lv_nmos w=0.5u l=0.3u      $ as XSO1

* ----------------------------------------------------------------------------
* Second stage and compensation
* ----------------------------------------------------------------------------
XM6   OUT   STAGE1 VSS VSS  sg13_lv_nmos w=24u l=4u  ng=12   $ twelve load units, 12 uA at the load's current density
XM7   OUT   BIASP VDD  VDD  sg13_lv_pmos w=48u l=4u  ng=12   $ twelve PMOS units, 12 uA pull-up
XRZ   STAGE1 MILLER VSS     rppd         w=0.5u l=36u        $ nulling resistor, about 20 kohm, zero on the VG pole
XCC   MILLER OUT            cap_cmim     w=70u  l=70u        $ about 7.4 pF, sets the loop crossover

.ends cabvor_ota
