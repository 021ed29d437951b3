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

.subckt cabvor_core_r40 A B SUB
XS1   A  n1 SUB cabvor_core_r10
XS2   n1 n2 SUB cabvor_core_r10
XS3   n2 n3 SUB cabvor_core_r10
XS4   n3 B  SUB cabvor_core_r10
.ends cabvor_core_r40

.subckt cabvor_core_r160 A B SUB
XS1   A  n1 SUB cabvor_core_r40
XS2   n1 n2 SUB cabvor_core_r40
XS3   n2 n3 SUB cabvor_core_r40
XS4   n3 B  SUB cabvor_core_r40
.ends cabvor_core_r160

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
.subckt cabvor_core VA VB VS VRAW XP YP GXA GXF GYA GYF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VSS

* DTMOST pair
* Gate, drain and n-well are tied to VSS, so each source acts as a diode anode.
XDX   VSS VSS XP VSS sg13_lv_pmos w=20u l=0.5u      $ 10 um2 for the pair mean, weak inversion at I_D1 (about 3 uA)
XDY   VSS VSS YP VSS sg13_lv_pmos w=20u l=0.5u      $ as XDX

* ----------------------------------------------------------------------------
* Swap switches
* ----------------------------------------------------------------------------
* The gates are driven to VDD, not bootstrapped, so the force switches drop
* a few hundred ohms times I_D1. The sense switches carry no current and
* give the OTA the anode voltage itself.

* force, node A
XSXA  VA  GXA XP VSS sg13_lv_nmos w=10u l=0.13u     $ short channel keeps the hot leakage below 2 nA
XSYA  VA  GYA YP VSS sg13_lv_nmos w=10u l=0.13u     $ as XSXA

* force, foot of R1
XSXF  F   GXF XP VSS sg13_lv_nmos w=10u l=0.13u     $ Ron adds to R1, under 0.5 % at the slow corner
XSYF  F   GYF YP VSS sg13_lv_nmos w=10u l=0.13u     $ as XSXF

* Kelvin sense
XKX   VS  GXA XP VSS sg13_lv_nmos w=3u l=0.13u      $ under 10 kohm at ss, -20 C, 1.08 V; drives only an OTA gate
XKY   VS  GYA YP VSS sg13_lv_nmos w=3u l=0.13u      $ as XKX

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

XR31  VRAW r31  VSS cabvor_core_r11                 $ 91 units, sets VRAW from the mirrored branch current
XR32  r31  r32  VSS cabvor_core_r11
XR33  r32  r33  VSS cabvor_core_r11
XR34  r33  r34  VSS cabvor_core_r11
XR35  r34  r35  VSS cabvor_core_r11
XR36  r35  r36  VSS cabvor_core_r11
XR37  r36  r37  VSS cabvor_core_r11
XR38  r37  r38  VSS cabvor_core_r11
XR39  r38  r39  VSS cabvor_core_unit
XR310 r39  r310 VSS cabvor_core_unit
XR311 r310 VSS  VSS cabvor_core_unit

* ----------------------------------------------------------------------------
* R1 with trim
* ----------------------------------------------------------------------------
* R1 = R_S + R_P || (branches switched on by TRIM5..TRIM0). A higher code puts
* more branches in parallel, so R1 falls and the PTAT current and VREF rise.
* The branch conductances are binary, so R1 is monotonic but not linear in
* code, and code 32 sits below the middle of the range (+15.6 % at code 0,
* -5.1 % at code 63). Each trim switch sits at the foot, where the gate
* drive is largest.

* series part, 27 units
XRS1  VB   rs1  VSS cabvor_core_r10                 $ sets R1 at code 32 with R_P and the TRIM5 branch
XRS2  rs1  rs2  VSS cabvor_core_r10
XRS3  rs2  rs3  VSS cabvor_core_unit
XRS4  rs3  rs4  VSS cabvor_core_unit
XRS5  rs4  rs5  VSS cabvor_core_unit
XRS6  rs5  rs6  VSS cabvor_core_unit
XRS7  rs6  rs7  VSS cabvor_core_unit
XRS8  rs7  rs8  VSS cabvor_core_unit
XRS9  rs8  MID  VSS cabvor_core_unit

* parallel part, 10 units
XRP   MID  F    VSS cabvor_core_r10                 $ same as the TRIM5 branch, so code 32 halves it

* branches of 10 to 320 units
XRT5  MID  tap5 VSS cabvor_core_r10
XST5  tap5 TRIM5 F VSS sg13_lv_nmos w=8u l=1u       $ L = 1 um conducts at the slow corner, W keeps Ron small against 55 kohm

XRT41 MID  rt41 VSS cabvor_core_r10
XRT42 rt41 tap4 VSS cabvor_core_r10
XST4  tap4 TRIM4 F VSS sg13_lv_nmos w=4u l=1u       $ binary width

XRT3  MID  tap3 VSS cabvor_core_r40
XST3  tap3 TRIM3 F VSS sg13_lv_nmos w=2u l=1u       $ binary width

XRT21 MID  rt21 VSS cabvor_core_r40
XRT22 rt21 tap2 VSS cabvor_core_r40
XST2  tap2 TRIM2 F VSS sg13_lv_nmos w=1u l=1u       $ binary width

XRT1  MID  tap1 VSS cabvor_core_r160
XST1  tap1 TRIM1 F VSS sg13_lv_nmos w=0.5u l=1u     $ binary width

XRT01 MID  rt01 VSS cabvor_core_r160
XRT02 rt01 tap0 VSS cabvor_core_r160
XST0  tap0 TRIM0 F VSS sg13_lv_nmos w=0.5u l=1u     $ smallest width that still conducts at the slow corner

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XCWA  VA  VSS cparasitic c=5f                        $ R2A and two switches
XCWB  VB  VSS cparasitic c=8f                        $ R2B and R_S
XCWF  F   VSS cparasitic c=15f                       $ foot bus across the trim branches
XCWX  XP  VSS cparasitic c=10f                       $ anode to three switches
XCWY  YP  VSS cparasitic c=10f                       $ as XP

.ends cabvor_core
