* One start-up run from 0 V: the transient to stop (s) after the reset that
* set the ramp, for startup.sp and startup_mc.sp. A run in which a node
* leaves the supply's range, which no state of the circuit does, is a failure
* of the solver, and runs again once with steps of at most 1 us; what that
* run ends in is judged. Needs ramp, final, stop and step_limit, saves the
* channel current of the copy of the branch's pull-down (read_end.inc), and
* sets last, the index of the run's last point.
save all @m.xsu_copy.msky130_fd_pr__nfet_01v8[id]
tran 10u $stop uic
let wild = 0
foreach net na nb e2 vr tail pg
  let reach = vecmax(abs(v(xdut.{$net})))
  if reach gt $final + 1
    let wild = 1
  end
end
if wild gt 0
  echo "nanoref ramp $ramp s to $final V: a node left the supply's range in the run, which is run again with steps of at most 1 us"
  save all @m.xsu_copy.msky130_fd_pr__nfet_01v8[id]
  tran 1u $stop 0 1u uic
end
let steps = length(time)
if steps gt $step_limit
  echo "Error: nanoref: the $ramp s ramp to $final V took $&steps steps, more than $step_limit"
  quit 1
end
let last = steps - 1
