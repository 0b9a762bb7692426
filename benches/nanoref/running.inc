* The running state at the corner's own temperature and supply: nodesets
* from the line table (ln) at this supply, an operating point, and the state
* check. Used by op, psrr and the noise command, after tables.inc and
* corner.inc.
set rail = $supply
let k = 0
let found = -1
while k lt table_supplies
  if abs(table_supply[k] - $supply) lt 1e-6
    let found = $corner * table_supplies + k
  end
  let k = k + 1
end
if found lt 0
  echo "Error: nanoref running state: no table at $supply V"
  quit 1
end
set idx = $&found
set next = $idx
set weight = 0
set src = ln
.include nodesets.inc
op
.include read.inc
.include check.inc
