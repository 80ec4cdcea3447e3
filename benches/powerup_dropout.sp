gigrx power-up: ibias lost for 10 us after power-up, dark
* ============================================================================
* powerup_dropout.sp    bias dropout, ready must fall and rx stay low
* ============================================================================

.include $ROOT/spice/gigrx.spice

* supplies and bias
* ibias is cut at 50 us, once ready is up at every corner, and returns at
* 60 us; the run ends after ready has risen again
Vdda    vdda  0  pwl(0 0 5u {vdd})
Vddd    vddd  0  pwl(0 0 5u {vddd})
Ibias   0 ibias  pwl(0 0 5u 2u 50u 2u 50.02u 0 60u 0 60.02u 2u)

* dark photodiode
Iph     pdi 0    0
Cpd     pdi 0    5p
Rpd     pdi pd   100

* receiver, test inputs low
.include $ROOT/benches/receiver.inc

.control
set num_threads=1
save rx ready
tran 10n 100u 0 10n

wrdata powerup_rx.txt v(rx)
wrdata powerup_ready.txt v(ready)
.endc

.end
