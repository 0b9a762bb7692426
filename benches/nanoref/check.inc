* State check of one point, from the voltages na_now, nb_now, e2_now,
* vr_now and tail_now at temperature celsius, against table src at index
* idx. Q1's current is MPC's (VR / R3) less R2A's, and the tail's ratio to
* its expected value comes from MN1's gate and source in weak inversion.
let expected_drop = {$src}_r1_drop[$idx]
let expected_q1 = {$src}_q1[$idx]
let phit = boltz * (celsius + 273.15) / echarge
let drop = nb_now - e2_now
let q1 = vr_now / corner_r3[$corner] - na_now / corner_r2a[$corner]
let tail_ratio = exp((nb_now - {$src}_nb[$idx]) / ({$src}_n_input[$idx] * phit) - (tail_now - {$src}_tail[$idx]) / phit)
let drop_ratio = drop / expected_drop
let q1_ratio = q1 / expected_q1
* With the variable state_count set, a failed check is counted in
* state_failures instead of stopping the run (startup_mc).
if drop_ratio lt 0.5 or drop_ratio gt 1.5 or q1_ratio lt 0.5 or tail_ratio lt 0.5
  if $?state_count
    echo "nanoref state check failed at $&celsius C: R1 drop $&drop V is $&drop_ratio of expected, Q1 $&q1 A is $&q1_ratio, tail $&tail_ratio of expected"
    set state_failures = 1
  else
    echo "Error: nanoref state check at $&celsius C: R1 drop $&drop V is $&drop_ratio of expected, Q1 $&q1 A is $&q1_ratio, tail $&tail_ratio of expected"
    quit 1
  end
end
* The start-up branch's current into PG (su_pg_now, read through the copy of
* its pull-down in probes.inc) may be at most 0.05 nA.
if su_pg_now gt 0.05e-9
  if $?state_count
    echo "nanoref state check failed at $&celsius C: the start-up branch draws $&su_pg_now A from PG, more than 0.05 nA"
    set state_failures = 1
  else
    echo "Error: nanoref state check at $&celsius C: the start-up branch draws $&su_pg_now A from PG, more than 0.05 nA"
    quit 1
  end
end
