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
* Every dummy is half the switch length rather than half its width. At ff,
* 105 C its gate, high through the hold, tunnels 1.2 pA into the node, against
* 19 pA at L = 0.3 um and 120 pA at L = 1 um.
XMS1   IN   S1  N1  VSS sg13_lv_nmos w=0.15u l=0.3u   $ 122 kohm at ss -20 C with the node at 0.54 V
XMD1   N1   S1B N1  VSS sg13_lv_nmos w=0.15u l=0.15u  $ half-size dummy, takes back the channel half on N1
XC1    N1   VSS     cap_cmim     w=32u   l=32u        $ 1.54 pF, k = 0.77 at tt over two slots through R3
XMS2   IN   S2  N2  VSS sg13_lv_nmos w=0.15u l=0.3u   $ as XMS1
XMD2   N2   S2B N2  VSS sg13_lv_nmos w=0.15u l=0.15u  $ as XMD1
XC2    N2   VSS     cap_cmim     w=32u   l=32u        $ as XC1

* ----------------------------------------------------------------------------
* Share switches and hold capacitor
* ----------------------------------------------------------------------------
XMH1   N1   SH  HOLD VSS sg13_lv_nmos w=0.15u l=0.3u  $ as XMS1
XMH2   N2   SH  HOLD VSS sg13_lv_nmos w=0.15u l=0.3u  $ as XMS1
XMDH1  N1   SHB N1   VSS sg13_lv_nmos w=0.15u l=0.15u $ half-size dummy on the N1 side of XMH1
XMDH2  N2   SHB N2   VSS sg13_lv_nmos w=0.15u l=0.15u $ half-size dummy on the N2 side of XMH2
XMDO1  HOLD SHB HOLD VSS sg13_lv_nmos w=0.15u l=0.15u $ half-size dummy on the HOLD side of XMH1
XMDO2  HOLD SHB HOLD VSS sg13_lv_nmos w=0.15u l=0.15u $ half-size dummy on the HOLD side of XMH2
XCH    HOLD VSS      cap_cmim     w=26u   l=26u       $ 1.02 pF, period factor 0.62 at ss with the 2 pF load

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
