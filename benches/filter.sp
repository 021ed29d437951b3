cabvor filter: convergence, mean offset and share step of the ripple filter
* ============================================================================
* filter.sp   ripple filter driven by a chopped source
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD   VDD   0  {vdd}
VDDL  VDDL  0  {vdd}
VSS   VSS   0  0

* ----------------------------------------------------------------------------
* Chopped source through R3
* ----------------------------------------------------------------------------
* Slot 0 of the first chop period starts at 1 us. The source is high in
* chop state 1 (slots 0 to 3) and low in state 2 (slots 4 to 7). The swing
* is the difference of the two chop states, 20 mV unless a row sets it.
.param centre = 0.50
.param swing  = 0.02
VSQ   SQ    0  PULSE({centre - swing/2} {centre + swing/2} 1u 10n 10n 2.49u 5u)
RSRC  SQ    IN 500k

* ----------------------------------------------------------------------------
* Slot timing through kit buffers
* ----------------------------------------------------------------------------
* S1 and S2 open 4 ns before the chop edge, and S1 closes 2 ns after SH
* opens, as the phase logic does.
VSH   SHIN  0  PULSE(0 {vdd} 1.625u 1n 1n 623n 5u)
VS1   S1IN  0  PULSE(0 {vdd} 2.252u 1n 1n 1.242u 5u)
VS2   S2IN  0  PULSE(0 {vdd} 4.75u  1n 1n 1.244u 5u)
XBSH  SH    SHIN VDDL VSS sg13g2_buf_1
XBS1  S1    S1IN VDDL VSS sg13g2_buf_1
XBS2  S2    S2IN VDDL VSS sg13g2_buf_1

* ----------------------------------------------------------------------------
* Filter and load
* ----------------------------------------------------------------------------
XDUT  VDD VSS IN OUT S1 S2 SH cabvor_filter
XLOAD OUT VSS cabvor_load
.include benches/load.spice

.ic v(OUT)=0 v(XDUT.N1)=0 v(XDUT.N2)=0

.options reltol=1e-4 method=gear

.control
set num_threads=1
option noinit
save v(out) v(sq)
tran 5n 151u uic

* OUT once a period, after the share
let t_first  = 1u + 1.3u
let samples  = vector(30)
let index    = 0
repeat 30
  let t_sample = t_first + index*5u
  meas tran v_sample find v(out) at=$&t_sample
  let samples[index] = v_sample
  let index = index + 1
end

* settled figures from the last period
meas tran v_final avg v(out) from=146u to=151u
meas tran v_input avg v(sq) from=146u to=151u
meas tran v_before find v(out) at=146.6u
meas tran v_after find v(out) at=147.3u
meas tran v_ripple pp v(out) from=146u to=151u

let tolerance = 0.01*abs(v_final)
let last_out  = -1
let index     = 0
repeat 30
  if abs(samples[index] - v_final) > tolerance
    let last_out = index
  end
  let index = index + 1
end
let periods_to_1pct = last_out + 1
let mean_offset_mv  = 1000*(v_final - v_input)
let share_step_mv   = 1000*(v_after - v_before)
let ripple_uv       = 1e6*v_ripple
echo "periods_to_1pct = $&periods_to_1pct"
echo "mean_offset_mv = $&mean_offset_mv"
echo "share_step_mv = $&share_step_mv"
echo "ripple_uv = $&ripple_uv"
rusage all
.endc

.end
