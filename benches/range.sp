gigrx range: PRBS7 at a chosen peak and DC ambient through the whole channel
* ============================================================================
* range.sp    PRBS7 channel transient at any peak and ambient light
* ============================================================================

.include $ROOT/spice/gigrx.spice

.param peak    = 1u
.param ambient = 0

* supplies ramp up with the bias, then 35 us of dark
Vdda    vdda  0  pwl(0 0 5u {vdd})
Vddd    vddd  0  pwl(0 0 5u {vddd})
Ibias   0 ibias  pwl(0 0 5u 2u)

* The prbs bench's 1 uA pattern is scaled to peak through a current-
* controlled source, and the ambient light is present from power-up.
.subckt unit_light pdi
.include $ROOT/benches/prbs_source.inc
.ends unit_light
Xlight  lu       unit_light
Vsense  lu 0     0
Fph     pdi 0    Vsense {-peak / 1u}
Iamb    pdi 0    {ambient}
Cpd     pdi 0    5p
Rpd     pdi pd   100

* receiver, test inputs low
.include $ROOT/benches/receiver.inc

.control
set num_threads=1
save rx xrx.out xrx.thr

tran 5n 75u 0 5n
wrdata range_rx.txt v(rx)
.endc

.end
