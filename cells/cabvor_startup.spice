* ============================================================================
* cabvor_startup.spice   DTMOST-sensing start-up with hysteresis
* ============================================================================

.subckt cabvor_startup VDD VSS VG SENSE

* ----------------------------------------------------------------------------
* Copies of the mirror unit
* ----------------------------------------------------------------------------
* The copies on VG share one source resistor sized for the same drop as a
* mirror unit's, so they keep the unit's current density at every corner
* and over the whole start-up. The hysteresis copy is steered rather than
* switched, so the drop, and with it every copy current, stays put at the
* release. The resistor is drawn as twelve bars of 200 um in series.
XRC   VDD     CS     VDD          rppd         w=0.5u  l=2400u  $ about 1.2 Mohm, the unit's drop at the copies' 0.1 uA

* replica DTMOST
XRP1  REPMID  VG     CS      VDD  sg13_lv_pmos w=0.5u  l=7.5u   $ about 40 nA, built like the unit from two halves
XRP2  REP     VG     REPMID  VDD  sg13_lv_pmos w=0.5u  l=7.5u   $ as XRP1
XRD   VSS     VSS    REP     VSS  sg13_lv_pmos w=2u    l=0.5u   $ about a ninth of the core's current density, 55 mV below VB at 27 C

* hysteresis, doubles the replica current while the sink is on and feeds
* the comparator tail after the release
XHP1  HYSMID  VG     CS      VDD  sg13_lv_pmos w=0.5u  l=7.5u   $ as XRP1
XHP2  HYSDRN  VG     HYSMID  VDD  sg13_lv_pmos w=0.5u  l=7.5u   $ as XRP1
XHS   HYSDRN  KICK   REP     VSS  sg13_lv_nmos w=0.5u  l=0.5u   $ switch, gate current only
XHT   HYSDRN  KICK   TAIL HYSDRN  sg13_lv_pmos w=0.5u  l=0.5u   $ switch, well on its source

* ----------------------------------------------------------------------------
* Comparator, high once SENSE is above the replica
* ----------------------------------------------------------------------------
XTP1  TAILM1  VG     CS      VDD  sg13_lv_pmos w=0.5u  l=7.5u   $ about 20 nA, half a replica, keeps the idle current down
XTP2  TAILM2  VG     TAILM1  VDD  sg13_lv_pmos w=0.5u  l=7.5u   $ as XTP1
XTP3  TAILM3  VG     TAILM2  VDD  sg13_lv_pmos w=0.5u  l=7.5u   $ as XTP1
XTP4  TAIL    VG     TAILM3  VDD  sg13_lv_pmos w=0.5u  l=7.5u   $ as XTP1
XCA   DIODE   SENSE  TAIL    TAIL sg13_lv_pmos w=4u    l=1u     $ n-well on the tail for headroom
XCB   ALIVE   REP    TAIL    TAIL sg13_lv_pmos w=4u    l=1u     $ as XCA
XLA   DIODE   DIODE  VSS     VSS  sg13_lv_nmos w=1u    l=2u     $ mirror load
XLB   ALIVE   DIODE  VSS     VSS  sg13_lv_nmos w=1u    l=2u     $ as XLA

* ----------------------------------------------------------------------------
* Sink driver
* ----------------------------------------------------------------------------
* The pull-up on KICK does not depend on VG, so a dead core with VG at VDD
* always starts. The comparator only drives a gate, so no path from KICK
* runs back through the input pair while the core is dead.
XPU1  PUMID1  VSS    VDD     VDD  sg13_lv_pmos w=0.15u l=10u    $ eight in series, tens of nA
XPU2  PUMID2  VSS    PUMID1  VDD  sg13_lv_pmos w=0.15u l=10u    $ as XPU1
XPU3  PUMID3  VSS    PUMID2  VDD  sg13_lv_pmos w=0.15u l=10u    $ as XPU1
XPU4  PUMID4  VSS    PUMID3  VDD  sg13_lv_pmos w=0.15u l=10u    $ as XPU1
XPU5  PUMID5  VSS    PUMID4  VDD  sg13_lv_pmos w=0.15u l=10u    $ as XPU1
XPU6  PUMID6  VSS    PUMID5  VDD  sg13_lv_pmos w=0.15u l=10u    $ as XPU1
XPU7  PUMID7  VSS    PUMID6  VDD  sg13_lv_pmos w=0.15u l=10u    $ as XPU1
XPU8  KICK    VSS    PUMID7  VDD  sg13_lv_pmos w=0.15u l=10u    $ as XPU1
XPD   KICK    ALIVE  VSS     VSS  sg13_lv_nmos w=1u    l=1u     $ takes the pull-up current once the core conducts

* ----------------------------------------------------------------------------
* Sink on VG
* ----------------------------------------------------------------------------
XSK   VG      KICK   VSS     VSS  sg13_lv_nmos w=8u    l=2u     $ tens of uA with KICK high, beats the OTA pull-up

.ends cabvor_startup
