* ============================================================================
* cabvor_swapdrv.spice   static gate drivers of the swap switches
* ============================================================================

.subckt cabvor_swapdrv VDD VSS PH1 PH2 GXA GXF GYA GYF

* The switch gates swing rail to rail from VDD and hold in any static chop
* state or in reset. Every path is the same two inverters into a similar
* load, so the break-before-make gap of PH1 and PH2 reaches the gates intact.

* ----------------------------------------------------------------------------
* GXA from PH1
* ----------------------------------------------------------------------------
XPXA1  nxa   PH1  VDD VDD sg13_lv_pmos w=0.6u l=0.13u   $ small first stage, light load on PH1
XNXA1  nxa   PH1  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPXA2  GXA   nxa  VDD VDD sg13_lv_pmos w=2u   l=0.13u   $ edge under 1 ns into about 40 fF at the slow corner
XNXA2  GXA   nxa  VSS VSS sg13_lv_nmos w=1u   l=0.13u

* ----------------------------------------------------------------------------
* GYF from PH1
* ----------------------------------------------------------------------------
XPYF1  nyf   PH1  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNYF1  nyf   PH1  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPYF2  GYF   nyf  VDD VDD sg13_lv_pmos w=2u   l=0.13u
XNYF2  GYF   nyf  VSS VSS sg13_lv_nmos w=1u   l=0.13u

* ----------------------------------------------------------------------------
* GYA from PH2
* ----------------------------------------------------------------------------
XPYA1  nya   PH2  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNYA1  nya   PH2  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPYA2  GYA   nya  VDD VDD sg13_lv_pmos w=2u   l=0.13u
XNYA2  GYA   nya  VSS VSS sg13_lv_nmos w=1u   l=0.13u

* ----------------------------------------------------------------------------
* GXF from PH2
* ----------------------------------------------------------------------------
XPXF1  nxf   PH2  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNXF1  nxf   PH2  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPXF2  GXF   nxf  VDD VDD sg13_lv_pmos w=2u   l=0.13u
XNXF2  GXF   nxf  VSS VSS sg13_lv_nmos w=1u   l=0.13u

.ends cabvor_swapdrv
