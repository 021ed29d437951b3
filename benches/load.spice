* ============================================================================
* load.spice   output load of every bench
* ============================================================================
* The load is one input device of a p-input error amplifier. Its source and
* body are fed by half of a 2 uA tail, so they sit one source-gate voltage
* above its gate, as in the next stage.
.subckt cabvor_load OUT VSS
CLOAD OUT   0     2p
ITAIL 0     VTAIL 1u
XLOAD VSS   OUT   VTAIL VTAIL sg13_lv_pmos w=4u l=1u
.ends cabvor_load
