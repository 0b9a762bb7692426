nanoref psrr: supply rejection at 1 kHz, from the running state with the state check

Xdut vdd vref 0 nanoref
Vdd vdd 0 {vdd} ac 1
Cload vref 0 1p
.include probes.inc

.control
.include tables.inc
.include corner.inc
.include running.inc

* VREF and VR over a 1 V supply signal at 1 kHz, and a decade either side
ac dec 10 100 10k
meas ac vref_gain_1k find vm(vref) at=1k
meas ac vr_gain_1k find vm(xdut.vr) at=1k
let psrr_1k_db = 20 * log10(vref_gain_1k)
let psrr_vr_1k_db = 20 * log10(vr_gain_1k)
print psrr_1k_db psrr_vr_1k_db
.endc
.end
