gigrx power-up: supplies and ibias ramped together over 1 ms in the dark
* ============================================================================
* powerup_ramp.sp    slow supply ramp with the bias, rx must stay low
* ============================================================================

.include $ROOT/spice/gigrx.spice

* supplies and bias
Vdda    vdda  0  pwl(0 0 1m {vdd})
Vddd    vddd  0  pwl(0 0 1m {vddd})
Ibias   0 ibias  pwl(0 0 1m 2u)

* dark photodiode
Iph     pdi 0    0
Cpd     pdi 0    5p
Rpd     pdi pd   100

* receiver, test inputs low
.include $ROOT/benches/receiver.inc

.control
set num_threads=1
save rx ready

* ready rises 0.55 to 0.93 ms into the ramp (vdda 0.73 to 1.01 V), and the
* run goes on for 80 us past the ramp so that thr is seen to settle
tran 20n 1.08m 0 20n

wrdata powerup_rx.txt v(rx)
wrdata powerup_ready.txt v(ready)
.endc

.end
