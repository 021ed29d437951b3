cabvor switch bench: swap switch on resistance and open-switch leakage
* ============================================================================
* switch.sp   swap switch Ron and open-switch leakage
* ============================================================================

* KLU, because SPARSE stalls in gmin stepping on the extracted core's
* resistor chains at the slow corner.
.options reltol=1e-4 method=gear klu

* ----------------------------------------------------------------------------
* Core in chop state 1, trim code 32
* ----------------------------------------------------------------------------
XCORE  VA VB VRAW XP YP GXA GXF GYA GYF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 0 cabvor_core

VGXA   GXA   0 {vdd}
VGYF   GYF   0 {vdd}
VGYA   GYA   0 0
VGXF   GXF   0 0

VTRIM0 TRIM0 0 0
VTRIM1 TRIM1 0 0
VTRIM2 TRIM2 0 0
VTRIM3 TRIM3 0 0
VTRIM4 TRIM4 0 0
VTRIM5 TRIM5 0 {vdd}

* ----------------------------------------------------------------------------
* Node levels
* ----------------------------------------------------------------------------
* Node A and anode X sit near the slow-corner V_D1, the foot side near V_D2.
* The sources hold every anode, so the DTMOST currents cancel in the
* differences taken below.
VA     VA    0 0.45
VXP    XP    0 0.45
VYP    YP    0 0.15
VB     VB    0 0.15

.control
set num_threads=1

* node A switch XP-VA: 2 mV step across it, current change taken at XP
dc VA 0.449 0.451 0.002
let ron = 0.002 / (i(vxp)[1] - i(vxp)[0])
echo "ron_ohm = $&ron"

* The OTA senses node A, so the anode reaches its input through this switch.
echo "sense_ron_ohm = $&ron"

* open switches: node A side at 0.15 V (no bias) and at 0.45 V
* The nested sweep runs VA inside VXP, so points 0 and 3 are the two
* levels with VA and XP equal.
dc VA 0.15 0.45 0.3 VXP 0.15 0.45 0.3
let leak = 1e9 * ((i(vyp)[3] - i(vyp)[0]) + (i(vb)[3] - i(vb)[0]))
echo "leak_na = $&leak"

rusage all
.endc

.end
