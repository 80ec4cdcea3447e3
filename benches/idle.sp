gigrx idle: analog supply current and power, test low
* ============================================================================
* idle.sp    idle supply current from a transient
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

.control
set num_threads=1
save vdda vddd ibias vdda#branch vddd#branch

tran 20n 30u 0 20n

* the IBIAS reference current is counted as analog supply current
meas tran ivdda avg vdda#branch from=25u to=30u
meas tran ivddd avg vddd#branch from=25u to=30u
let ivdda_a = -ivdda + 2e-6
meas tran vsupa find v(vdda) at=30u
meas tran vsupd find v(vddd) at=30u
let power_w = ivdda_a * vsupa - ivddd * vsupd
echo "ivdda_a = $&ivdda_a"
let ivddd_a = -ivddd
echo "ivddd_a = $&ivddd_a"
echo "power_w = $&power_w"
.endc

.end
