gigrx ambient: 1 uA PRBS7 under DC ambient light that may step during data
* ============================================================================
* ambient.sp    PRBS7 channel transient under ambient light
* ============================================================================

.include $ROOT/spice/gigrx.spice

.param peak   = 1u
.param before = 20u
.param after  = 20u
.param stop   = 183u
.csparam stop = {stop}

* supplies ramp up with the bias
Vdda    vdda  0  pwl(0 0 5u {vdd})
Vddd    vddd  0  pwl(0 0 5u {vddd})
Ibias   0 ibias  pwl(0 0 5u 2u)

* Repeating PRBS7 from 22.5 us, scaled to peak, whose seed returns at 86 us
* and 149.5 us. The ambient light is present from power-up and moves from
* before to after over 1 us at 49.5 us, exactly 100 us ahead of the second
* return. A run that decodes from 86 us can stop at 120 us.
.subckt unit_light pdi
.include $ROOT/benches/ambient_source.inc
.ends unit_light
Xlight  lu       unit_light
Vsense  lu 0     0
Fph     pdi 0    Vsense {-peak / 1u}
Iamb    pdi 0    pwl(0 {before} 49.5u {before} 50.5u {after})
Cpd     pdi 0    5p
Rpd     pdi pd   100

* receiver, test inputs low
.include $ROOT/benches/receiver.inc

.control
set num_threads=1
save rx ready

tran 5n $&stop 0 5n
wrdata ambient_rx.txt v(rx)
wrdata ambient_ready.txt v(ready)
.endc

.end
