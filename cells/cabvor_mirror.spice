* ============================================================================
* cabvor_mirror.spice   PMOS unit current sources on one gate
* ============================================================================

.subckt cabvor_mirror VDD VG IA IB IRAW IBIAS

* Each unit is two separate instances in series, because the model holds only
* up to L = 10 um. No unit shares an instance with another, so every unit
* draws its own mismatch, as the layout will.

* ----------------------------------------------------------------------------
* Branch A, 16 units for 8 uA
* ----------------------------------------------------------------------------
XMA01S  a01   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u   $ 8u x 2 x 7.5u = 120 um2 unit, W >= 8 um against the width draw
XMA01D  IA    VG a01   VDD sg13_lv_pmos w=8u l=7.5u   $ drain half of the unit
XMA02S  a02   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u
XMA02D  IA    VG a02   VDD sg13_lv_pmos w=8u l=7.5u
XMA03S  a03   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u
XMA03D  IA    VG a03   VDD sg13_lv_pmos w=8u l=7.5u
XMA04S  a04   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u
XMA04D  IA    VG a04   VDD sg13_lv_pmos w=8u l=7.5u
XMA05S  a05   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u
XMA05D  IA    VG a05   VDD sg13_lv_pmos w=8u l=7.5u
XMA06S  a06   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u
XMA06D  IA    VG a06   VDD sg13_lv_pmos w=8u l=7.5u
XMA07S  a07   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u
XMA07D  IA    VG a07   VDD sg13_lv_pmos w=8u l=7.5u
XMA08S  a08   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u
XMA08D  IA    VG a08   VDD sg13_lv_pmos w=8u l=7.5u
XMA09S  a09   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u
XMA09D  IA    VG a09   VDD sg13_lv_pmos w=8u l=7.5u
XMA10S  a10   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u
XMA10D  IA    VG a10   VDD sg13_lv_pmos w=8u l=7.5u
XMA11S  a11   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u
XMA11D  IA    VG a11   VDD sg13_lv_pmos w=8u l=7.5u
XMA12S  a12   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u
XMA12D  IA    VG a12   VDD sg13_lv_pmos w=8u l=7.5u
XMA13S  a13   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u
XMA13D  IA    VG a13   VDD sg13_lv_pmos w=8u l=7.5u
XMA14S  a14   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u
XMA14D  IA    VG a14   VDD sg13_lv_pmos w=8u l=7.5u
XMA15S  a15   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u
XMA15D  IA    VG a15   VDD sg13_lv_pmos w=8u l=7.5u
XMA16S  a16   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u
XMA16D  IA    VG a16   VDD sg13_lv_pmos w=8u l=7.5u

* ----------------------------------------------------------------------------
* Branch B, 2 units for 1 uA
* ----------------------------------------------------------------------------
XMB01S  b01   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u
XMB01D  IB    VG b01   VDD sg13_lv_pmos w=8u l=7.5u
XMB02S  b02   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u
XMB02D  IB    VG b02   VDD sg13_lv_pmos w=8u l=7.5u

* ----------------------------------------------------------------------------
* R3 branch, 2 units as branch B
* ----------------------------------------------------------------------------
XMR01S  r01   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u
XMR01D  IRAW  VG r01   VDD sg13_lv_pmos w=8u l=7.5u
XMR02S  r02   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u
XMR02D  IRAW  VG r02   VDD sg13_lv_pmos w=8u l=7.5u

* ----------------------------------------------------------------------------
* OTA bias, 2 units for 1 uA
* ----------------------------------------------------------------------------
XMO01S  o01   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u
XMO01D  IBIAS VG o01   VDD sg13_lv_pmos w=8u l=7.5u
XMO02S  o02   VG VDD   VDD sg13_lv_pmos w=8u l=7.5u
XMO02D  IBIAS VG o02   VDD sg13_lv_pmos w=8u l=7.5u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* The block has no VSS pin, so its wire loads return to VDD, the n-well below.
XCWG  VG   VDD cparasitic c=15f    $ gate strap along the unit rows
XCWA  IA   VDD cparasitic c=5f     $ drain strap of the 16 branch A units

.ends cabvor_mirror
