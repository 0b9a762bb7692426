nanoref startup: running state at each final supply, then supply ramps of 1 us and 10 ms to the corner's supply and to 1.4 V

Xdut vdd vref 0 nanoref
.param su_ramp=1u su_final=1.8
Vdd vdd 0 dc {vdd} pwl(0 0 {su_ramp} {su_final})
Cload vref 0 1p
.include probes.inc
.include filter_copy.inc

.control
.include tables.inc
.include corner.inc
set corner_supply = $supply
.include filter_tau.inc

* The running state at each final supply, for reference: nodesets from the
* line table at that supply, an operating point and the state check.
set finals = ( $corner_supply 1.4 )
set vref_refs = ( )
set vr_refs = ( )
foreach final $finals
  alterparam vdd = $final
  set supply = $final
.include running.inc
  let value = v(vref)
  set vref_refs = ( $vref_refs $&value )
  let value = v(xdut.vr)
  set vr_refs = ( $vr_refs $&value )
  echo "startup reference at $final V: VREF $&v(vref) V, VR $&v(xdut.vr) V"
end

* Each ramp from 0 V, to each final supply, from every node at 0 V (ngspice
* counts the words of a list from 1; ramp_run.inc runs each ramp). A run
* lasts the ramp, the allowance for the core's own start-up and six of this
* corner's filter time constants. The core's start-up (VR within 1 % of its
* running value for good) must fit in the allowance, or the run stops with
* an error.
set core_allowance = 4e-3
set step_limit = 200000
set err_fast = 0
set err_slow = 0
set t_fast = 0
set t_slow = 0
foreach ramp 1e-6 10e-3
  set which = 1
  foreach final $finals
    set vref_ref = $vref_refs[$which]
    echo "startup run to $final V against the reference VREF $vref_ref V"
    set vr_ref = $vr_refs[$which]
    alterparam su_ramp = $ramp
    alterparam su_final = $final
    reset
    let stop = $ramp + $core_allowance + 6 * $filter_tau
    set stop = $&stop
.include ramp_run.inc
.include settle.inc
    echo "startup ramp $ramp s to $final V: run $stop s in $&steps steps, VREF ends $&vref_end V, error $&err_pct %, settled $&t_ms ms after 90 % of the supply, core $&core_ms ms"
    if core_ms gt ($ramp + $core_allowance) * 1e3
      echo "Error: nanoref startup: after the $ramp s ramp to $final V the core needed $&core_ms ms, past the run's allowance of $ramp s plus $core_allowance s"
      quit 1
    end
    if $ramp lt 1e-3
      if err_pct gt $err_fast
        set err_fast = $&err_pct
      end
      if t_ms gt $t_fast
        set t_fast = $&t_ms
      end
    else
      if err_pct gt $err_slow
        set err_slow = $&err_pct
      end
      if t_ms gt $t_slow
        set t_slow = $&t_ms
      end
    end
    let which = $which + 1
    set which = $&which
  end
end

let settle_err_fast_pct = $err_fast
let settle_err_slow_pct = $err_slow
let t_fast_ms = $t_fast
let t_slow_ms = $t_slow
let filter_tau_ms = $filter_tau * 1e3
print settle_err_fast_pct settle_err_slow_pct t_fast_ms t_slow_ms filter_tau_ms
.endc
.end
