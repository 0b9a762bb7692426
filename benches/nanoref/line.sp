nanoref line: VREF against the supply from 1.95 V down to 0.8 V at the corner's temperature

Xdut vdd vref 0 nanoref
Vdd vdd 0 {vdd}
Cload vref 0 1p
.include probes.inc

.control
.include tables.inc
.include corner.inc

* One operating point every 10 mV from 1.95 V down. The first starts from
* the table's nodesets at 1.95 V and every other from the point above it
* (nodesets from tables at each point landed in another state at ss, 125 C,
* 1.4 V with the start-up branch that senses R1's drop). Down to 1.4 V each
* is checked against the table's nearest supply. A .dc sweep of the supply
* with the kit's resistors needs gmin stepping at most points and lands in
* other states at some of them.
set src = ln
set supplies = ( )
set outs = ( )
set point = 0
while $point lt 116
  let supply_now = 1.95 - 0.01 * $point
  let k = 0
  while k lt table_supplies - 2 and table_supply[k + 1] lt supply_now
    let k = k + 1
  end
  let weight = (supply_now - table_supply[k]) / (table_supply[k + 1] - table_supply[k])
  if weight lt 0
    let weight = 0
  end
  let found = $corner * table_supplies + k
  set idx = $&found
  let found = found + 1
  set next = $&found
  set weight = $&weight
  let nearest = k
  if abs(table_supply[k + 1] - supply_now) lt abs(table_supply[k] - supply_now)
    let nearest = k + 1
  end
  let found = $corner * table_supplies + nearest
  set nearest = $&found
  set supply_now = $&supply_now
  set rail = $supply_now
  if $point eq 0
.include nodesets.inc
  else
.include follow.inc
  end
  alter vdd dc = $supply_now
  op
  if $supply_now gt 1.4 - 1e-6
    set idx = $nearest
.include read.inc
.include check.inc
  end
  let vref_now = v(vref)
  if abs(vref_now) gt $supply_now + 0.1 or abs(v(xdut.na)) gt $supply_now + 0.1 or abs(v(xdut.vr)) gt $supply_now + 0.1
    echo "Error: nanoref line: no physical solution at $supply_now V (VREF $&vref_now V)"
    quit 1
  end
  set supplies = ( $supplies $supply_now )
  set outs = ( $outs $&vref_now )
  let point = $point + 1
  set point = $&point
end

compose supply values $supplies
compose out values $outs
.include line_figures.inc
print ls_pct_per_v vmin_v
.endc
.end
