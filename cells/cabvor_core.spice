* ============================================================================
* cabvor_core.spice   DTMOST pair, swap switches and resistor network
* ============================================================================

* ----------------------------------------------------------------------------
* Resistor units
* ----------------------------------------------------------------------------
* Every resistor is a chain of one rppd unit (1 um x 21 um, about 5.5 kohm),
* so R3/R2B, R3/R1 and R2B/R2A track over process and temperature.
.subckt cabvor_core_unit A B SUB
XR    A  B  SUB rppd w=1u l=21u                     $ 1 um wide against the width draw
.ends cabvor_core_unit

* Ten units are one instance 210 um long. The kit scales the rppd draws with
* area, so it matches ten units in series and simulates far faster.
.subckt cabvor_core_r10 A B SUB
XR    A  B  SUB rppd w=1u l=210u                    $ ten units of 21 um
.ends cabvor_core_r10

.subckt cabvor_core_r11 A B SUB
XS1   A  n1 SUB cabvor_core_r10
XU1   n1 B  SUB cabvor_core_unit
.ends cabvor_core_r11

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
.subckt cabvor_core VA VB VRAW XP YP GXA GXF GYA GYF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VSS

* DTMOST pair
* Gate, drain and n-well are tied to VSS, so each source acts as a diode anode.
XDX   VSS VSS XP VSS sg13_lv_pmos w=20u l=0.5u ng=4 $ 10 um2 for the pair mean, weak inversion at I_D1 (about 3 uA); four fingers as drawn
XDY   VSS VSS YP VSS sg13_lv_pmos w=20u l=0.5u ng=4 $ as XDX

* ----------------------------------------------------------------------------
* Swap switches
* ----------------------------------------------------------------------------
* The OTA compares node A with node B, and R2A and R2B hang on those nodes,
* so their currents keep the 8:1 ratio whatever the switches drop. R1 then
* sees dV_D plus Ron_A*I_D1 less Ron_F*I_D2. The node A switch is about
* twelve times the foot switch, so the two drops and the two gate currents
* (which enter the branches at 8:1 weight) cancel at every supply. The
* ratio is above eight because the foot switch sits dV_D lower and has the
* larger overdrive.

* node A
XSXA  VA  GXA XP VSS sg13_lv_nmos w=16u  l=0.13u    $ W for about 400 ohm at slow, short channel keeps the hot leakage below 2 nA
XSYA  VA  GYA YP VSS sg13_lv_nmos w=16u  l=0.13u    $ as XSXA

* foot of R1
XSXF  F   GXF XP VSS sg13_lv_nmos w=1.3u l=0.13u    $ Ron about 12 x Ron of XSXA, see above
XSYF  F   GYF YP VSS sg13_lv_nmos w=1.3u l=0.13u    $ as XSXF

* ----------------------------------------------------------------------------
* Node A capacitor
* ----------------------------------------------------------------------------
* Node A sits on R2A, an eighth of R2B, so without this capacitor it settles
* many times faster than node B. After the start-up release the current
* then falls with node B lagging, and at ss, -20 C the OTA drove the core
* off again in a relaxation cycle. 6 pF brings the two time constants closer.
XCA   VA  VSS cap_cmim w=63u l=63u                  $ 6 pF, ends the start-up relaxation at slow; one plate, drawn beside the pair

* ----------------------------------------------------------------------------
* R2A, R2B and R3
* ----------------------------------------------------------------------------
XR2A  VA   VSS  VSS cabvor_core_r11                 $ 11 units, one eighth of R2B for the 8:1 branch currents

XR2B1 VB   r2b1 VSS cabvor_core_r11                 $ 88 units, sets the CTAT part of the branch current
XR2B2 r2b1 r2b2 VSS cabvor_core_r11
XR2B3 r2b2 r2b3 VSS cabvor_core_r11
XR2B4 r2b3 r2b4 VSS cabvor_core_r11
XR2B5 r2b4 r2b5 VSS cabvor_core_r11
XR2B6 r2b5 r2b6 VSS cabvor_core_r11
XR2B7 r2b6 r2b7 VSS cabvor_core_r11
XR2B8 r2b7 VSS  VSS cabvor_core_r11

XR31  VRAW r31  VSS cabvor_core_r11                 $ 96 units, centres VRAW between the fast and slow corners
XR32  r31  r32  VSS cabvor_core_r11
XR33  r32  r33  VSS cabvor_core_r11
XR34  r33  r34  VSS cabvor_core_r11
XR35  r34  r35  VSS cabvor_core_r11
XR36  r35  r36  VSS cabvor_core_r11
XR37  r36  r37  VSS cabvor_core_r11
XR38  r37  r38  VSS cabvor_core_r11
XR39  r38  r39  VSS cabvor_core_unit
XR310 r39  r310 VSS cabvor_core_unit
XR311 r310 r311 VSS cabvor_core_unit
XR312 r311 r312 VSS cabvor_core_unit
XR313 r312 r313 VSS cabvor_core_unit
XR314 r313 r314 VSS cabvor_core_unit
XR315 r314 r315 VSS cabvor_core_unit
XR316 r315 VSS  VSS cabvor_core_unit

* ----------------------------------------------------------------------------
* R1 with trim
* ----------------------------------------------------------------------------
* R1 is a fixed part and six segments in series. Bit k puts a shunt across
* its own segment, so the bits do not interact and R1 falls by a nearly
* constant 0.11 unit a code (35.9 units at code 0, 28.6 at code 63).
* A shunt's switch sees (r/(r+R))^2 of its own resistance, under 7 %, so
* its Ron and the way that Ron moves with VDD hardly reach R1. The largest
* bits sit next to the foot, where the gate drive is largest.
* The switch widths are twice those that the step sizes alone need. Narrower
* switches let Ron at the slow corner move code 63 with VDD, and wider ones
* inject enough gate current at the fast corner to do the same.

* fixed part, 3 units
XRF1  VB   rf1  VSS cabvor_core_unit
XRF2  rf1  rf2  VSS cabvor_core_unit
XRF3  rf2  t0   VSS cabvor_core_unit

* bit 0: 1 unit shunted by 8 units, 0.11 unit
XG01  t0   t1   VSS cabvor_core_unit
XH01  t0   h01  VSS cabvor_core_unit
XH02  h01  h02  VSS cabvor_core_unit
XH03  h02  h03  VSS cabvor_core_unit
XH04  h03  h04  VSS cabvor_core_unit
XH05  h04  h05  VSS cabvor_core_unit
XH06  h05  h06  VSS cabvor_core_unit
XH07  h06  h07  VSS cabvor_core_unit
XH08  h07  s0   VSS cabvor_core_unit
XST0  s0   TRIM0 t1 VSS sg13_lv_nmos w=2u l=0.13u   $ seen at 1.2 % of its Ron

* bit 1: 2 units shunted by 15 units, 0.24 unit
XG11  t1   g11  VSS cabvor_core_unit
XG12  g11  t2   VSS cabvor_core_unit
XH11  t1   h11  VSS cabvor_core_r10
XH12  h11  h12  VSS cabvor_core_unit
XH13  h12  h13  VSS cabvor_core_unit
XH14  h13  h14  VSS cabvor_core_unit
XH15  h14  h15  VSS cabvor_core_unit
XH16  h15  s1   VSS cabvor_core_unit
XST1  s1   TRIM1 t2 VSS sg13_lv_nmos w=2u l=0.13u   $ seen at 1.4 %

* bit 2: 3 units shunted by 17 units, 0.45 unit
XG21  t2   g21  VSS cabvor_core_unit
XG22  g21  g22  VSS cabvor_core_unit
XG23  g22  t3   VSS cabvor_core_unit
XH21  t2   h21  VSS cabvor_core_r10
XH22  h21  h22  VSS cabvor_core_unit
XH23  h22  h23  VSS cabvor_core_unit
XH24  h23  h24  VSS cabvor_core_unit
XH25  h24  h25  VSS cabvor_core_unit
XH26  h25  h26  VSS cabvor_core_unit
XH27  h26  h27  VSS cabvor_core_unit
XH28  h27  s2   VSS cabvor_core_unit
XST2  s2   TRIM2 t3 VSS sg13_lv_nmos w=3u l=0.13u   $ seen at 2.3 %

* bit 3: 5 units shunted by 22 units, 0.93 unit
XG31  t3   g31  VSS cabvor_core_unit
XG32  g31  g32  VSS cabvor_core_unit
XG33  g32  g33  VSS cabvor_core_unit
XG34  g33  g34  VSS cabvor_core_unit
XG35  g34  t4   VSS cabvor_core_unit
XH31  t3   h31  VSS cabvor_core_r10
XH32  h31  h32  VSS cabvor_core_r10
XH33  h32  h33  VSS cabvor_core_unit
XH34  h33  s3   VSS cabvor_core_unit
XST3  s3   TRIM3 t4 VSS sg13_lv_nmos w=4u l=0.13u   $ seen at 3.4 %

* bit 4: 8 units shunted by 27 units, 1.84 units
XG41  t4   g41  VSS cabvor_core_unit
XG42  g41  g42  VSS cabvor_core_unit
XG43  g42  g43  VSS cabvor_core_unit
XG44  g43  g44  VSS cabvor_core_unit
XG45  g44  g45  VSS cabvor_core_unit
XG46  g45  g46  VSS cabvor_core_unit
XG47  g46  g47  VSS cabvor_core_unit
XG48  g47  t5   VSS cabvor_core_unit
XH41  t4   h41  VSS cabvor_core_r10
XH42  h41  h42  VSS cabvor_core_r10
XH43  h42  h43  VSS cabvor_core_unit
XH44  h43  h44  VSS cabvor_core_unit
XH45  h44  h45  VSS cabvor_core_unit
XH46  h45  h46  VSS cabvor_core_unit
XH47  h46  h47  VSS cabvor_core_unit
XH48  h47  h48  VSS cabvor_core_unit
XH49  h48  s4   VSS cabvor_core_unit
XST4  s4   TRIM4 t5 VSS sg13_lv_nmos w=6u l=0.13u   $ seen at 5.3 %

* bit 5: 14 units shunted by 39 units, 3.67 units
XG51  t5   g51  VSS cabvor_core_r10
XG52  g51  g52  VSS cabvor_core_unit
XG53  g52  g53  VSS cabvor_core_unit
XG54  g53  g54  VSS cabvor_core_unit
XG55  g54  F    VSS cabvor_core_unit
XH51  t5   h51  VSS cabvor_core_r10
XH52  h51  h52  VSS cabvor_core_r10
XH53  h52  h53  VSS cabvor_core_r10
XH54  h53  h54  VSS cabvor_core_unit
XH55  h54  h55  VSS cabvor_core_unit
XH56  h55  h56  VSS cabvor_core_unit
XH57  h56  h57  VSS cabvor_core_unit
XH58  h57  h58  VSS cabvor_core_unit
XH59  h58  h59  VSS cabvor_core_unit
XH510 h59  h510 VSS cabvor_core_unit
XH511 h510 h511 VSS cabvor_core_unit
XH512 h511 s5   VSS cabvor_core_unit
XST5  s5   TRIM5 F  VSS sg13_lv_nmos w=8u l=0.13u   $ seen at 7 %

.ends cabvor_core
