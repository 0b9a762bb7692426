* Nodesets from table src (tn or ln), weight of the way from index idx to
* index next, then a reset to apply them.
foreach net na nb e2 vr vref pg d1 tail ns x ng d8 nt
  let value = (1 - $weight) * {$src}_{$net}[$idx] + $weight * {$src}_{$net}[$next]
  alterparam ns_{$net} = $&value
end
alterparam ns_rail = $rail
reset
