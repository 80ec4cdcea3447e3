gigrx servo_supply: vdda current of the ambient servo in the dark
* ============================================================================
* servo_supply.sp    dark supply current with amb low and high
* ============================================================================

.include $ROOT/spice/gigrx.spice

* supplies ramp up with the bias
Vdda    vdda  0  pwl(0 0 5u {vdd})
Vddd    vddd  0  pwl(0 0 5u {vddd})
Ibias   0 ibias  pwl(0 0 5u 2u)

* dark photodiode
Iph     pdi 0    dc 0
Cpd     pdi 0    5p
Rpd     pdi pd   100

* receiver, test inputs low
.include $ROOT/benches/receiver.inc

* The same dark power-up runs twice, with amb low and then high, and the
* servo's current is the difference. Both measures must succeed, or the run
* is void.
.control
set num_threads=1
save vdda#branch

alterparam amb_on = 0
reset
tran 20n 30u 0 20n
meas tran ioff avg vdda#branch from=25u to=30u

alterparam amb_on = 1
reset
tran 20n 30u 0 20n
meas tran ion avg vdda#branch from=25u to=30u

let ivdda_off_a = -ioff
let ivdda_on_a = -ion
let servo_supply_a = ivdda_on_a - ivdda_off_a
echo "ivdda_off_a = $&ivdda_off_a"
echo "ivdda_on_a = $&ivdda_on_a"
echo "servo_supply_a = $&servo_supply_a"
.endc

.end
