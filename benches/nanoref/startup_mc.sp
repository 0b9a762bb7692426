nanoref startup_mc: each mismatch sample's running state, then ramps of 1 us and 10 ms to the corner's supply and to 1.4 V, each ending in the running-state check

Xdut vdd vref 0 nanoref
.param su_ramp=1u su_final=1.8
Vdd vdd 0 dc {vdd} pwl(0 0 {su_ramp} {su_final})
Cload vref 0 1p
.include probes.inc

.control
.include tables.inc
.include corner.inc
set corner_supply = $supply

* This sample's own running state at each final supply: nodesets from the
* line table, an operating point and the state check, which stops the run
* if the sample has no running state there.
set finals = ( $corner_supply 1.4 )
set vr_refs = ( )
set indices = ( )
foreach final $finals
  alterparam vdd = $final
  set supply = $final
.include running.inc
  let value = v(xdut.vr)
  set vr_refs = ( $vr_refs $&value )
  set indices = ( $indices $idx )
  echo "startup_mc reference at $final V: VR $&v(xdut.vr) V"
end

* Each ramp from 0 V runs to a fixed time after the ramp, long before the
* filter settles. It ends in the window of VR, the filter's input, over the
* last fifth of the run (its minimum and maximum within 1 % of this sample's
* own operating point), and in the running-state check (counted, not
* stopping) on the run's last point (read_end.inc). A run that fails either
* is a run not running (ramp_run.inc runs each ramp).
set after_ramp = 8e-3
set step_limit = 200000
set state_count
set src = ln
set not_running = 0
foreach ramp 1e-6 10e-3
  set which = 1
  foreach final $finals
    set vr_ref = $vr_refs[$which]
    set idx = $indices[$which]
    alterparam su_ramp = $ramp
    alterparam su_final = $final
    reset
    let stop = $ramp + $after_ramp
    set stop = $&stop
.include ramp_run.inc
    let tail_part = (time ge 0.8 * $stop) * v(xdut.vr) + (time lt 0.8 * $stop) * $vr_ref
    let vr_high = vecmax(tail_part) / $vr_ref - 1
    let vr_low = vecmin(tail_part) / $vr_ref - 1
    set vr_low = $&vr_low
    set vr_high = $&vr_high
    set state_failures = 0
.include read_end.inc
.include check.inc
    set running = 1
    if $state_failures gt 0 or $vr_high gt 0.01 or $vr_low lt -0.01
      set running = 0
      let count = $not_running + 1
      set not_running = $&count
    end
    echo "startup_mc ramp $ramp s to $final V: VR from $vr_low to $vr_high of its operating point over the last fifth (earlier points count as the reference), state check failures $state_failures, running $running"
    let which = $which + 1
    set which = $&which
  end
end

* beside the count, this sample's own VR at the corner's supply, which shows
* that the sample's mismatch acts
let not_running = $not_running
let vr_sample_v = $vr_refs[1]
print not_running vr_sample_v
.endc
.end
