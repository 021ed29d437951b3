* ============================================================================
* cabvor_ota.spice   chopped two-stage Miller error amplifier
* ============================================================================

.subckt cabvor_ota VDD VSS INP INN OUT PH1 PH2 IBIAS

* ----------------------------------------------------------------------------
* Bias chain
* ----------------------------------------------------------------------------
XRB   IBIAS  BIASN  VSS          rppd         w=0.5u  l=230u          $ about 120 kohm, puts the cascode gate (IBIAS) 0.12 V above BIASN
XMB1  BIASN  BIASN  VSS    VSS   sg13_lv_nmos w=2u    l=4u            $ takes the 1 uA from the mirror
XMB2  BIASD  BIASN  VSS    VSS   sg13_lv_nmos w=2u    l=4u            $ 1:1 copy into the PMOS diode
XMB3  BIASD  BIASD  VDD    VDD   sg13_lv_pmos w=16u   l=4u   ng=2     $ wide, so the tail needs little drain voltage

* IBIAS comes from the mirror on VG, so an unfiltered BIASP would let VG
* move the pull-up directly and add a fast local path to the loop gain.
* The resistor and the gate area of XM7 hold that path below 50 kHz.
XRF   BIASD  BIASP  VSS          rppd         w=0.5u  l=960u          $ about 500 kohm

* ----------------------------------------------------------------------------
* Input chopper
* ----------------------------------------------------------------------------
XSI1  GATE1  PH1    INP    VSS   sg13_lv_nmos w=1u    l=1u            $ long channel, lower threshold at 0.45 V input
XSI2  GATE2  PH1    INN    VSS   sg13_lv_nmos w=1u    l=1u            $ as XSI1
XSI3  GATE1  PH2    INN    VSS   sg13_lv_nmos w=1u    l=1u            $ as XSI1
XSI4  GATE2  PH2    INP    VSS   sg13_lv_nmos w=1u    l=1u            $ as XSI1

* ----------------------------------------------------------------------------
* Input pair and load
* ----------------------------------------------------------------------------
XMT   TAIL   BIASP  VDD    VDD   sg13_lv_pmos w=32u   l=4u   ng=4     $ 2 uA, about 0.1 V saturation voltage
XM1   DRAIN1 GATE1  SOURCE1 TAIL sg13_lv_pmos w=16u   l=1u   ng=2     $ weak inversion, n-well on the tail
XM2   DRAIN2 GATE2  SOURCE2 TAIL sg13_lv_pmos w=16u   l=1u   ng=2     $ as XM1
XRS1  TAIL   SOURCE1 VSS         rppd         w=1u    l=108u          $ about 28 kohm, halves gm for the loop crossover
XRS2  TAIL   SOURCE2 VSS         rppd         w=1u    l=108u          $ as XRS1
XML1  FOOT1  LOADG  VSS    VSS   sg13_lv_nmos w=2u    l=4u   ng=2     $ 1 uA, same density as XMB1 and XM6, two fingers for the common centroid
XML2  FOOT2  LOADG  VSS    VSS   sg13_lv_nmos w=2u    l=4u   ng=2     $ as XML1
XMC1  DRAIN1 IBIAS  FOOT1  VSS   sg13_lv_nmos w=4u    l=1u            $ cascode, the lv NMOS alone gives a gain of only about 40
XMC2  DRAIN2 IBIAS  FOOT2  VSS   sg13_lv_nmos w=4u    l=1u            $ as XMC1

* Small equal sinks pull both drains low when the pair is cut off (input
* common mode above range during start-up overshoot), so OUT then rises
* and the core current falls back instead of latching high.
XMK1  FOOT1  BIASN  VSS    VSS   sg13_lv_nmos w=0.3u  l=4u            $ about 0.1 uA
XMK2  FOOT2  BIASN  VSS    VSS   sg13_lv_nmos w=0.3u  l=4u            $ as XMK1

* The diode of the load moves with the input chopper, so the load mismatch
* is chopped along with the pair offset.
XSD1  LOADG  PH1    DRAIN2 VSS   sg13_lv_nmos w=0.5u  l=1u            $ diode switch, gate current only
XSD2  LOADG  PH2    DRAIN1 VSS   sg13_lv_nmos w=0.5u  l=1u            $ as XSD1
XSO1  STAGE1 PH1    DRAIN1 VSS   sg13_lv_nmos w=0.5u  l=1u            $ output select, gate current only
XSO2  STAGE1 PH2    DRAIN2 VSS   sg13_lv_nmos w=0.5u  l=1u            $ as XSO1

* ----------------------------------------------------------------------------
* Second stage and compensation
* ----------------------------------------------------------------------------
XM6   OUT    STAGE1 VSS    VSS   sg13_lv_nmos w=24u   l=4u   ng=4     $ twelve times the load, 12 uA, no systematic offset
XM7   OUT    BIASP  VDD    VDD   sg13_lv_pmos w=168u  l=4u   ng=21    $ 12 uA pull-up, trimmed for its larger drain voltage
XRZ   STAGE1 MILLER VSS          rppd         w=1u    l=196u          $ about 51 kohm, zero near the VG pole
XCC   MILLER OUT                 cap_cmim     w=44u   l=44u           $ about 3 pF, sets the loop crossover with the degenerated mirror

.ends cabvor_ota
