* ============================================================================
* receiver.inc    receiver instance and its mode inputs
* ============================================================================

* test inputs held low through their drivers' impedance. range follows
* gain_range, and can step by range_step at range_step_at during a transient.
* amb follows amb_on.
.param gain_range    = 0
.param amb_on        = 0
.param range_step    = 0
.param range_step_at = 1
Vtest   test_d 0 0
Rtest   test_d test 1k
Vinj    inj_d 0  0
Rinj    inj_d inj 1k
Vrange  range_d 0 dc {gain_range * vddd}
+       pwl(0 {gain_range * vddd} {range_step_at} {gain_range * vddd}
+           {range_step_at + 20n} {(gain_range + range_step) * vddd})
Rrange  range_d range 1k
Vamb    amb_d 0   dc {amb_on * vddd}
Ramb    amb_d amb 1k
Crx     rx 0     5f
Cready  ready 0  5f

Xrx     pd ibias test inj range amb rx ready vdda vddd 0 gigrx
