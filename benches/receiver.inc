* ============================================================================
* receiver.inc    receiver instance with its mode inputs held low
* ============================================================================

* test inputs held low through their drivers' impedance, range from gain_range
.param gain_range = 0
Vtest   test_d 0 0
Rtest   test_d test 1k
Vinj    inj_d 0  0
Rinj    inj_d inj 1k
Vrange  range_d 0 {gain_range * vddd}
Rrange  range_d range 1k
Crx     rx 0     5f
Cready  ready 0  5f

Xrx     pd ibias test inj range rx ready vdda vddd 0 gigrx
