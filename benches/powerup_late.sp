gigrx power-up: ibias 100 us after the supply ramp, dark, vddd at the opposite end of its range from vdda
* ============================================================================
* powerup_late.sp    late bias with split supplies, rx must stay low
* ============================================================================

.include $ROOT/spice/gigrx.spice

* supplies and bias
* vddd is set here from the corner's vdd and not from {vddd}, so that ready
* and rx cross from 1.08 V to 1.32 V and back at the slow and fast corners.
Vdda    vdda  0  pwl(0 0 5u {vdd})
Vddd    vddd  0  pwl(0 0 5u {2.4 - vdd})
Ibias   0 ibias  pwl(0 0 105u 0 110u 2u)

* logic threshold, half of this bench's own vddd
Vhalf   half  0  {(2.4 - vdd) / 2}

* dark photodiode
Iph     pdi 0    0
Cpd     pdi 0    5p
Rpd     pdi pd   100

* receiver, test inputs low
.include $ROOT/benches/receiver.inc

.control
set num_threads=1
save rx ready half
tran 10n 160u 0 10n

* rx and ready against half of vddd
let rx_level    = v(rx) - v(half)
let ready_level = v(ready) - v(half)
wrdata powerup_rx.txt rx_level
wrdata powerup_ready.txt ready_level
.endc

.end
