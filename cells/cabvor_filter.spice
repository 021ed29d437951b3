* ============================================================================
* cabvor_filter.spice   two-path sample-and-share ripple filter
* ============================================================================

.subckt cabvor_filter VDD VSS IN OUT S1 S2 SH

* ----------------------------------------------------------------------------
* Control complements
* ----------------------------------------------------------------------------
XINV1  S1B  S1  VDD VSS sg13g2_inv_1
XINV2  S2B  S2  VDD VSS sg13g2_inv_1
XINVH  SHB  SH  VDD VSS sg13g2_inv_1

* ----------------------------------------------------------------------------
* Tracking paths
* ----------------------------------------------------------------------------
* Every switch is an NMOS with a PMOS beside it. An NMOS alone has little
* overdrive left at ss, -20 C, 1.08 V on the higher chop level (268 kohm at
* 0.58 V, 56 kohm at 0.48 V), and the two states, tracked and shared by
* unequal fractions, move the held mean. The PMOS n-well is tied to IN, so
* the PMOS has no body effect while it tracks, and its junctions on the held
* nodes sit within the state split of zero bias. With the well at VDD they
* leak about 23 pA per um of drain width at ff, 105 C.
* The tracking NMOS is 0.46 um long, so that the pair's Ron at ff, -20 C,
* 1.32 V stays as high as that of a 0.3 um NMOS alone. With S1 and SH
* closed, as in reset, C1 then loads VRAW no more at the loop's crossover,
* where the phase margin at code 0 has little to spare.
* Every NMOS dummy is half the switch length rather than half its width. At
* ff, 105 C its gate, high through the hold, tunnels 1.2 pA into the node,
* against 19 pA at L = 0.3 um. Every PMOS dummy is half the switch width,
* which also matches the switch's overlap on the node.
XMS1   IN   S1  N1  VSS sg13_lv_nmos w=0.15u  l=0.46u $ with XPS1 9.6 kohm to 9.9 kohm at ff -20 C 1.32 V, as much as a 0.3 um NMOS alone
XPS1   IN   S1B N1  IN  sg13_lv_pmos w=0.46u  l=0.3u  $ with XMS1 40 kohm to 45 kohm from 0.46 V to 0.58 V at ss -20 C 1.08 V
XMD1   N1   S1B N1  VSS sg13_lv_nmos w=0.15u  l=0.23u  $ half-size dummy, takes back the channel half on N1
XPD1   N1   S1  N1  IN  sg13_lv_pmos w=0.23u  l=0.3u  $ half-width dummy of XPS1
XC1    N1   VSS     cap_cmim     w=32u    l=32u       $ 1.54 pF, k = 0.77 at tt over two slots through R3
XMS2   IN   S2  N2  VSS sg13_lv_nmos w=0.15u  l=0.46u $ as XMS1
XPS2   IN   S2B N2  IN  sg13_lv_pmos w=0.46u  l=0.3u  $ as XPS1
XMD2   N2   S2B N2  VSS sg13_lv_nmos w=0.15u  l=0.23u  $ as XMD1
XPD2   N2   S2  N2  IN  sg13_lv_pmos w=0.23u  l=0.3u  $ as XPD1
XC2    N2   VSS     cap_cmim     w=32u    l=32u       $ as XC1

* ----------------------------------------------------------------------------
* Share switches and hold capacitor
* ----------------------------------------------------------------------------
* The PMOS dummies take SH, S1 and S2 straight from the inputs, so they turn
* on one inverter delay before their switches turn off. A second inverter
* to delay them moved the filter bench's mean by less than 30 uV.
XMH1   N1   SH  HOLD VSS sg13_lv_nmos w=0.15u  l=0.3u  $ 122 kohm at ss -20 C with the node at 0.54 V
XPH1   N1   SHB HOLD IN  sg13_lv_pmos w=0.46u  l=0.3u  $ as XPS1
XMH2   N2   SH  HOLD VSS sg13_lv_nmos w=0.15u  l=0.3u  $ as XMH1
XPH2   N2   SHB HOLD IN  sg13_lv_pmos w=0.46u  l=0.3u  $ as XPS1
XMDH1  N1   SHB N1   VSS sg13_lv_nmos w=0.15u  l=0.15u $ half-size dummy on the N1 side of XMH1
XMDH2  N2   SHB N2   VSS sg13_lv_nmos w=0.15u  l=0.15u $ half-size dummy on the N2 side of XMH2
XMDO1  HOLD SHB HOLD VSS sg13_lv_nmos w=0.15u  l=0.15u $ half-size dummy on the HOLD side of XMH1
XMDO2  HOLD SHB HOLD VSS sg13_lv_nmos w=0.15u  l=0.15u $ half-size dummy on the HOLD side of XMH2
XPDH1  N1   SH  N1   IN  sg13_lv_pmos w=0.23u  l=0.3u  $ half-width dummy on the N1 side of XPH1
XPDH2  N2   SH  N2   IN  sg13_lv_pmos w=0.23u  l=0.3u  $ half-width dummy on the N2 side of XPH2
XPDO1  HOLD SH  HOLD IN  sg13_lv_pmos w=0.23u  l=0.3u  $ half-width dummy on the HOLD side of XPH1
XPDO2  HOLD SH  HOLD IN  sg13_lv_pmos w=0.23u  l=0.3u  $ half-width dummy on the HOLD side of XPH2
XCH    HOLD VSS      cap_cmim     w=26u    l=26u       $ 1.02 pF, period factor 0.62 at ss with the 2 pF load

* ----------------------------------------------------------------------------
* Output resistor
* ----------------------------------------------------------------------------
* SHB lags SH by one inverter, so each share edge leaves a spike of about
* 0.2 mV and 0.1 ns on the hold node before the dummies take the charge back.
* With the 2 pF load this resistor is a 200 ns low-pass, which removes the
* spike, and it still settles the load within the 625 ns share slot. It is
* drawn as four bars of 96 um in series.
XRO1   HOLD RO1 VSS  rppd         w=1u    l=96u       $ about 100 kohm in all
XRO2   RO1  RO2 VSS  rppd         w=1u    l=96u       $ as XRO1
XRO3   RO2  RO3 VSS  rppd         w=1u    l=96u       $ as XRO1
XRO4   RO3  OUT VSS  rppd         w=1u    l=96u       $ as XRO1

.ends cabvor_filter
