gigrx prbs_ready: 64 bits of PRBS7 at 0.65 uA peaks from one bit after ready
* ============================================================================
* prbs_ready.sp    data from ready, weakest peak of the span
* ============================================================================

.include $ROOT/spice/gigrx.spice

.param peak  = 0.65u
.param shift = 1u

* supplies ramp up with the bias from shift. A first dark run finds ready,
* and the second moves the ramp so that ready rises one bit before the
* pattern, which starts at 40 us.
Vdda    vdda  0  pwl(0 0 {shift} 0 {shift + 5u} {vdd})
Vddd    vddd  0  pwl(0 0 {shift} 0 {shift + 5u} {vddd})
Ibias   0 ibias  pwl(0 0 {shift} 0 {shift + 5u} 2u)

* the prbs bench's 1 uA pattern scaled to peak
.subckt unit_light pdi
.include $ROOT/benches/prbs_source.inc
.ends unit_light
Xlight  lu       unit_light
Vsense  lu 0     0
Fph     pdi 0    Vsense {-peak / 1u}
Cpd     pdi 0    5p
Rpd     pdi pd   100

* receiver, test inputs low
.include $ROOT/benches/receiver.inc

.control
set num_threads=1
save ready vddd

* ready after the ramp, in the dark
tran 20n 39u 0 20n
meas tran rail find v(vddd) at=38u
let half = rail / 2
meas tran ready_at when v(ready)=half rise=1
let moved = 39.5e-6 - (ready_at - 1e-6)
set moved = "$&moved"
echo "ramp_shift_s = $moved"
alterparam shift = $moved
reset

save rx ready
tran 5n 73u 0 5n
wrdata prbs_ready_rx.txt v(rx)
wrdata prbs_ready_ready.txt v(ready)
.endc

.end
