* ============================================================================
* receiver.inc    receiver instance with its test inputs held low
* ============================================================================

* test inputs held low through their drivers' impedance
Vtest   test_d 0 0
Rtest   test_d test 1k
Vinj    inj_d 0  0
Rinj    inj_d inj 1k
Crx     rx 0     5f

Xrx     pd ibias test inj rx vdda vddd 0 gigrx
