* the voltages that check.inc reads, from the last operating point
let celsius = v(kt)
let na_now = v(xdut.na)
let nb_now = v(xdut.nb)
let e2_now = v(xdut.e2)
let vr_now = v(xdut.vr)
let tail_now = v(xdut.tail)
let su_pg_now = abs(i(vsu_i))
