* Nodesets from table src (tn or ln), weight of the way from index idx to
* index next, then a reset to apply them.
foreach net na nb e2 vr vref pg d1 tail ns x ng d8 nt
  let value = (1 - $weight) * {$src}_{$net}[$idx] + $weight * {$src}_{$net}[$next]
  alterparam ns_{$net} = $&value
end
alterparam ns_rail = $rail
* the start-up branch released: sg, sp, sy, so, sq and sr near ground, the
* inverter's output sb and the hysteresis node sh at the rail, sk at d8 (a
* nodeset on sd and sw at the rail led op astray at ss, 125 C, 1.4 V)
alterparam ns_sg = 0
alterparam ns_sp = 0
alterparam ns_sy = 0
alterparam ns_so = 0
alterparam ns_sq = 0
alterparam ns_sr = 0
alterparam ns_sb = $rail
alterparam ns_sh = $rail
let value = {$src}_d8[$idx]
alterparam ns_sk = $&value
reset
