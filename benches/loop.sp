cabvor loop: averaged VREF with one block drawn and the others as schematic
* ============================================================================
* loop.sp   averaged VREF of the reference from its two static states
* ============================================================================

* Every leaf is included here, so a configuration that lists one drawn block
* takes the others as schematics. signoff drops the copy of each listed cell.
.include cells/cabvor_core.spice
.include cells/cabvor_mirror.spice
.include cells/cabvor_ota.spice
.include cells/cabvor_startup.spice
.include cells/cabvor_swapdrv.spice
.include cells/cabvor_filter.spice
.include cells/cabvor_analog.spice

.param state = 1
.param code  = 32

* ----------------------------------------------------------------------------
* Static fixture: supplies, state and code buffers, reference and load
* ----------------------------------------------------------------------------
.include benches/static.spice

.control
set num_threads=1
option noinit

* state 1
op
set p1 = $curplot

* state 2 on the same die
alterparam state = 0
reset
op
set p2 = $curplot

let vraw1 = {$p1}.v(vraw)
let vraw2 = {$p2}.v(vraw)
let vref_avg   = 0.5*(vraw1 + vraw2)
let vraw_split = abs(vraw1 - vraw2)
echo "vref_avg = $&vref_avg"
echo "vraw_split = $&vraw_split"
rusage all
.endc

.end
