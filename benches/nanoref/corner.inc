* The corner, from one point at zero supply. Its index and the supply are
* kept in variables, because vectors stay in the plot of their analysis.
let supply = @vdd[dc]
set supply = $&supply
alter vdd dc = 0
op
let kp = v(kp)
let ks = v(ks)
let kt = v(kt)
let found = -1
let k = 0
while k lt length(corner_temp)
  if abs(kp - corner_process[k]) lt 0.005 and abs(ks - corner_sheet[k]) lt 0.5 and abs(kt - corner_temp[k]) lt 0.5
    let found = k
  end
  let k = k + 1
end
if found lt 0
  echo "Error: nanoref state check: no table for process $&kp, sheet $&ks ohm, $&kt C"
  quit 1
end
set corner = $&found
