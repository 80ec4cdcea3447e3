gigrx range_change: PRBS7 decoded 20 us after the range pin steps during data
* ============================================================================
* range_change.sp    range step during data, then 64 bits of PRBS7
* ============================================================================

.include $ROOT/spice/gigrx.spice

* supplies ramp up with the bias
Vdda    vdda  0  pwl(0 0 5u {vdd})
Vddd    vddd  0  pwl(0 0 5u {vddd})
Ibias   0 ibias  pwl(0 0 5u 2u)

* Light: a 1010 preamble from 15 us, then the prbs bench's pattern from
* 40 us, both scaled to peak. The second pulse train cancels the first
* where the pattern begins.
.subckt unit_light pdi
.include $ROOT/benches/prbs_source.inc
Ipre    pdi 0    pulse(0 1u 15u 20n 20n 480n 1u)
Istop   pdi 0    pulse(0 -1u 40u 20n 20n 480n 1u)
.ends unit_light
Xlight  lu       unit_light
Vsense  lu 0     0
Fph     pdi 0    Vsense {-peak / 1u}
Cpd     pdi 0    5p
Rpd     pdi pd   100

* receiver, test inputs low
.include $ROOT/benches/receiver.inc

* Overloaded high range stepped to the low range at 20 us, 20 us before the
* decoded bits. The rows also run the step down from the low range at 1 uA.
.param peak          = 8u
.param range_step    = 1
.param range_step_at = 20u

.control
set num_threads=1
save rx xrx.out xrx.thr

tran 5n 75u 0 5n
wrdata range_change_rx.txt v(rx)
.endc

.end
