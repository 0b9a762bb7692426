nanoref temp: VREF from -40 to 125 C at the corner's supply, each point from its own nodesets

Xdut vdd vref 0 nanoref
Vdd vdd 0 {vdd}
Cload vref 0 1p
.include probes.inc

.control
.include tables.inc
.include corner.inc
set rail = $supply

* one operating point every 5 C, each checked
set src = tn
set vrefs = ( )
foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  let found = $corner * table_temperatures + ($celsius + 40) / 5
  set idx = $&found
  set next = $idx
  set weight = 0
.include nodesets.inc
  option temp = $celsius
  op
.include read.inc
.include check.inc
  let vref_now = v(vref)
  set vrefs = ( $vrefs $&vref_now )
end

compose vref_t values $vrefs
.include temp_figures.inc
print vref_25c_v vref_m40c_v vref_125c_v tc_ppm
.endc
.end
