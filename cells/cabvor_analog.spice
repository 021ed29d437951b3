* ============================================================================
* cabvor_analog.spice   analog level of the reference, blocks only
* ============================================================================

.subckt cabvor_analog VDD VSS PH1 PH2 S1 S2 SH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VRAW VREF

* mirror and core
XMIRROR VDD VG VA VB VRAW IBIAS cabvor_mirror
XCORE   VA VB VRAW XP YP GXA GXF GYA GYF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VSS cabvor_core
XSWAP   VDD VSS PH1 PH2 GXA GXF GYA GYF cabvor_swapdrv

* loop
XOTA    VDD VSS VB VA VG PH1 PH2 IBIAS cabvor_ota
XSTART  VDD VSS VG VB cabvor_startup

* output
XFILTER VDD VSS VRAW VREF S1 S2 SH cabvor_filter

* wiring between blocks, estimated from the floorplan
XCWVG   VG    VSS cparasitic c=20f   $ mirror gate bus across the unit array
XCWVB   VB    VSS cparasitic c=10f   $ branch B to OTA input and start-up
XCWIN   VA    VSS cparasitic c=8f    $ node A to OTA input
XCWVA   VA    VSS cparasitic c=10f   $ branch A from the mirror
XCWVR   VRAW  VSS cparasitic c=10f   $ R3 node to the filter
XCWIB   IBIAS VSS cparasitic c=5f    $ bias line to the OTA
XCWP1   PH1   VSS cparasitic c=15f   $ phase line to drivers and choppers
XCWP2   PH2   VSS cparasitic c=15f   $ phase line to drivers and choppers
XCWXA   GXA   VSS cparasitic c=10f   $ gate line to the core
XCWXF   GXF   VSS cparasitic c=10f
XCWYA   GYA   VSS cparasitic c=10f
XCWYF   GYF   VSS cparasitic c=10f

.ends cabvor_analog
