* nodesets from the last operating point, then a reset to apply them
foreach net na nb e2 vr pg d1 tail ns x ng d8 nt sg sp sy sk sb sh so sq sr
  let value = v(xdut.{$net})
  alterparam ns_{$net} = $&value
end
let value = v(vref)
alterparam ns_vref = $&value
alterparam ns_rail = $rail
reset
