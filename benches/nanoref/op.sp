nanoref op: operating point at the corner with the state check, and a kick on PG

Xdut vdd vref 0 nanoref
Vdd vdd 0 {vdd}
Cload vref 0 1p
Ikick xdut.pg 0 pwl(0 0 20u 0 20.1u 0.2n 40u 0.2n 40.1u 0)
.include probes.inc

.control
.include tables.inc
.include corner.inc
.include running.inc
let vref_v = v(vref)
let idd_ua = -i(vdd) * 1e6
let r1_drop_ratio = drop_ratio
let startup_pg_pa = su_pg_now * 1e12
print vref_v idd_ua r1_drop_ratio startup_pg_pa

* 0.2 nA drawn from PG for 20 us, which must move PG, and VR must come back
* within 1 % by 1 ms
set vr_op = $&vr_now
let pg_now = v(xdut.pg)
set pg_op = $&pg_now
tran 0.2u 1m
let kick_pg_mv = vecmax(abs(v(xdut.pg) - $pg_op)) * 1e3
let vr_end = v(xdut.vr)[length(time) - 1]
let vr_error = abs(vr_end / $vr_op - 1)
print kick_pg_mv
if kick_pg_mv lt 0.01
  echo "Error: nanoref op: the kick moved PG by only $&kick_pg_mv mV, so it did not reach PG"
  quit 1
end
if vr_error gt 0.01
  echo "Error: nanoref op: VR ends at $&vr_end V after the kick on PG, against $vr_op V"
  quit 1
end
.endc
.end
