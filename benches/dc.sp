cabvor dc: averaged VREF from the two static chop states
* ============================================================================
* dc.sp   averaged and single-state VRAW of one die
* ============================================================================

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
let vref_avg_mv    = 500*(vraw1 + vraw2)
let vref_state1_mv = 1000*vraw1
let vraw_split_mv  = 1000*abs(vraw1 - vraw2)
echo "vref_avg_mv = $&vref_avg_mv"
echo "vref_state1_mv = $&vref_state1_mv"
echo "vraw_split_mv = $&vraw_split_mv"
rusage all
.endc

.end
