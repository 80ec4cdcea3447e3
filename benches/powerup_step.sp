gigrx power-up: vdda steps from 1.08 V to 1.32 V and back in 100 ns after power-up, dark
* ============================================================================
* powerup_step.sp    supply step within the range, thr and rx must hold
* ============================================================================

.include $ROOT/spice/gigrx.spice

* supplies and bias
* vdda powers up to the corner's level, moves slowly to 1.08 V, steps to
* 1.32 V at 80 us, when thr has settled, and back to 1.08 V at 95 us
Vdda    vdda  0  pwl(0 0 5u {vdd} 60u {vdd} 65u 1.08 80u 1.08 80.1u 1.32 95u 1.32 95.1u 1.08)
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
save rx ready xrx.thr xrx.out
tran 10n 110u 0 10n

* largest move of thr after the step
meas tran thr_before find v(xrx.thr) at=79.9u
meas tran thr_high   max  v(xrx.thr) from=80u to=95u
meas tran thr_low    min  v(xrx.thr) from=80u to=95u
let rise = thr_high - thr_before
let fall = thr_before - thr_low
let moved = (rise gt fall) * rise + (rise le fall) * fall
echo thr_step_v = $&moved

* least dark margin of thr over out after the downward step
let margin = v(xrx.thr) - v(xrx.out)
meas tran margin_down min margin from=95u to=110u
echo step_down_margin_v = $&margin_down

wrdata powerup_rx.txt v(rx)
wrdata powerup_ready.txt v(ready)
.endc

.end
