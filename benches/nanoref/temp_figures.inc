* Box-method TC from vref_t, VREF at -40 to 125 C in 5 C steps, referred to
* its value at 25 C.
let count_t = length(vref_t)
if count_t ne 34
  echo "Error: nanoref temp: $&count_t temperature points instead of 34"
  quit 1
end
let vref_25c_v = vref_t[13]
let vref_m40c_v = vref_t[0]
let vref_125c_v = vref_t[33]
let tc_ppm = (vecmax(vref_t) - vecmin(vref_t)) / (vref_25c_v * 165) * 1e6
