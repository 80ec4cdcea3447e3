gigrx prbs: 64 bits of PRBS7 at 2 Mb/s through the whole channel
* ============================================================================
* prbs.sp    PRBS7 channel transient from the supply ramp
* ============================================================================

.include $ROOT/spice/gigrx.spice

* supplies ramp up with the bias, then 35 us of dark, in which rx must stay
* low and ready must rise
Vdda    vdda  0  pwl(0 0 5u {vdd})
Vddd    vddd  0  pwl(0 0 5u {vddd})
Ibias   0 ibias  pwl(0 0 5u 2u)

* photodiode with 1 uA PRBS7 peaks from 40 us, then a slow ramp to 1 uA and
* back from 73 us to 90 us for the threshold
.include $ROOT/benches/prbs_source.inc
Cpd     pdi 0    5p
Rpd     pdi pd   100

* receiver, test inputs low
.include $ROOT/benches/receiver.inc

.control
set num_threads=1
save rx ready xrx.out xrx.thr

tran 5n 90.5u 0 5n
wrdata prbs_rx.txt v(rx)
wrdata prbs_out.txt v(xrx.out)
wrdata prbs_thr.txt v(xrx.thr)
wrdata prbs_ready.txt v(ready)
.endc

.end
