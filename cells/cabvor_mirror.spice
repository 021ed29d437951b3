* ============================================================================
* cabvor_mirror.spice   degenerated PMOS unit current sources on one gate
* ============================================================================

* ----------------------------------------------------------------------------
* Unit source, 0.5 uA
* ----------------------------------------------------------------------------
* The channel alone runs near weak inversion, where its threshold mismatch
* passes almost undiluted into the current. The source resistor divides
* that term by 1 + gm*RS, about 2.8, and puts no more gate area on VG.
* The resistor sits over the n-well at VDD, since the block has no VSS pin.
.subckt cabvor_mirror_unit VDD VG D
XRS   VDD  S    VDD       rppd         w=1u  l=1000u    $ about 260 kohm, 0.13 V; 1 um wide, so it adds only about 0.04 % to the unit current
XMS   MID  VG   S    VDD  sg13_lv_pmos w=8u  l=7.5u     $ W >= 8 um against the width draw, two halves as the model stops at L = 10 um
XMD   D    VG   MID  VDD  sg13_lv_pmos w=8u  l=7.5u     $ drain half of the unit
.ends cabvor_mirror_unit

* ----------------------------------------------------------------------------
* Mirror
* ----------------------------------------------------------------------------
.subckt cabvor_mirror VDD VG IA IB IRAW IBIAS

* Every unit is a separate instance, so every unit draws its own mismatch,
* as the layout will.

* branch A, 16 units for 8 uA
XA01  VDD VG IA    cabvor_mirror_unit
XA02  VDD VG IA    cabvor_mirror_unit
XA03  VDD VG IA    cabvor_mirror_unit
XA04  VDD VG IA    cabvor_mirror_unit
XA05  VDD VG IA    cabvor_mirror_unit
XA06  VDD VG IA    cabvor_mirror_unit
XA07  VDD VG IA    cabvor_mirror_unit
XA08  VDD VG IA    cabvor_mirror_unit
XA09  VDD VG IA    cabvor_mirror_unit
XA10  VDD VG IA    cabvor_mirror_unit
XA11  VDD VG IA    cabvor_mirror_unit
XA12  VDD VG IA    cabvor_mirror_unit
XA13  VDD VG IA    cabvor_mirror_unit
XA14  VDD VG IA    cabvor_mirror_unit
XA15  VDD VG IA    cabvor_mirror_unit
XA16  VDD VG IA    cabvor_mirror_unit

* branch B, 2 units for 1 uA
XB01  VDD VG IB    cabvor_mirror_unit
XB02  VDD VG IB    cabvor_mirror_unit

* R3 branch, 2 units as branch B
XR01  VDD VG IRAW  cabvor_mirror_unit
XR02  VDD VG IRAW  cabvor_mirror_unit

* OTA bias, 2 units for 1 uA
XO01  VDD VG IBIAS cabvor_mirror_unit
XO02  VDD VG IBIAS cabvor_mirror_unit

.ends cabvor_mirror
