* Settling of one start-up run, from the transient plot: the error of VREF at
* the end against vref_ref (err_pct, in %), the time from the supply crossing
* 90 % of its final value until VREF stays within 1 % of vref_ref (t_ms,
* clamped at zero; the run's length when it never does), and the time until
* VR stays within 1 % of vr_ref (core_ms). Needs ramp, vref_ref, vr_ref and
* last (the index of the last point), and stops the run when one is missing.
if $?ramp eq 0 or $?vref_ref eq 0 or $?vr_ref eq 0
  echo "Error: nanoref settle: ramp, vref_ref or vr_ref is not set"
  quit 1
end
let vref_end = v(vref)[last]
let err_pct = abs(vref_end / $vref_ref - 1) * 100
let index = vector(length(time))
let outside = (abs(v(vref) / $vref_ref - 1) gt 0.01) * (index + 1)
let k = vecmax(outside)
if k gt last
  let t_settle = time[last]
else
  let t_settle = time[k]
end
let t_ms = (t_settle - 0.9 * $ramp) * 1e3
if t_ms lt 0
  let t_ms = 0
end
let outside = (abs(v(xdut.vr) / $vr_ref - 1) gt 0.01) * (index + 1)
let k = vecmax(outside)
if k gt last
  let core_ms = time[last] * 1e3
else
  let core_ms = time[k] * 1e3
end
