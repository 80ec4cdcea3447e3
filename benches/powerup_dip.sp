gigrx power-up: vdda dips to 0.8 V in 200 ns for 2 us after power-up, dark
* ============================================================================
* powerup_dip.sp    supply dip below the range, rx must stay low
* ============================================================================

.include $ROOT/spice/gigrx.spice

* supplies and bias
* vdda leaves the corner's level at 50 us, once ready is up at every
* corner, and the run ends after ready has risen again
Vdda    vdda  0  pwl(0 0 5u {vdd} 50u {vdd} 50.2u 0.8 52.2u 0.8 52.4u {vdd})
Vddd    vddd  0  pwl(0 0 5u {vddd})
Ibias   0 ibias  pwl(0 0 5u 2u)

* dark photodiode
Iph     pdi 0    0
Cpd     pdi 0    5p
Rpd     pdi pd   100

* receiver, test inputs low
.include $ROOT/benches/receiver.inc

.control
set num_threads=1
save rx ready
tran 10n 92u 0 10n

wrdata powerup_rx.txt v(rx)
wrdata powerup_ready.txt v(ready)
.endc

.end
