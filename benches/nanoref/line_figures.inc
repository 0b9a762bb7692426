* Line figures from the vectors supply (1.95 V down in 10 mV steps) and out
* (VREF): the line sensitivity from 1.4 to 1.95 V, and vmin_v, the lowest
* supply down to which VREF stays within 1 % of its value at 1.8 V.
let count_out = length(out)
let count_supply = length(supply)
if count_out ne count_supply
  echo "Error: nanoref line: $&count_out values of VREF for $&count_supply supplies"
  quit 1
end
let last = 0
let at_1v8 = -1
let i = 0
while i lt length(supply)
  if supply[i] gt 1.4 - 1e-6
    let last = i
  end
  if abs(supply[i] - 1.8) lt 1e-6
    let at_1v8 = i
  end
  let i = i + 1
end
if at_1v8 lt 0 or abs(supply[0] - 1.95) gt 1e-6 or abs(supply[last] - 1.4) gt 1e-6
  echo "Error: nanoref line: the supply points do not run from 1.95 V through 1.8 V to 1.4 V"
  quit 1
end
set last = $&last
let span = out[0,$last]
let ls_pct_per_v = (vecmax(span) - vecmin(span)) / (0.55 * mean(span)) * 100
let vmin_v = supply[length(supply) - 1]
let held = 1
let i = 0
while i lt length(supply)
  if held gt 0 and abs(out[i] / out[at_1v8] - 1) gt 0.01
    if i eq 0
      echo "Error: nanoref line: VREF at 1.95 V lies more than 1 % from its value at 1.8 V"
      quit 1
    end
    let held = 0
    let vmin_v = supply[i - 1]
  end
  let i = i + 1
end
