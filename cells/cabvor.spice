* ============================================================================
* cabvor.spice   top level, analog blocks with the phase logic
* ============================================================================

.subckt cabvor VDD VSS CLK RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VREF
XPHASE  VDD VSS CLK RST_N PH1 PH2 S1 S2 SH cabvor_phase
XANALOG VDD VSS PH1 PH2 S1 S2 SH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VRAW VREF cabvor_analog
XCWS1   S1 VSS cparasitic c=10f   $ sample line to the filter
XCWS2   S2 VSS cparasitic c=10f   $ sample line to the filter
XCWSH   SH VSS cparasitic c=10f   $ share line to the filter
.ends cabvor
