gigrx power-up: vddd removed with range, test, inj and amb high, vdda up
* ============================================================================
* powerup_vddd.sp    vddd absent, shifted pins must go inactive
* ============================================================================

.include $ROOT/spice/gigrx.spice

* supplies and bias
* vddd falls to 0 over 1 us from 50 us and vdda stays up
Vdda    vdda  0  pwl(0 0 5u {vdd})
Vddd    vddd  0  pwl(0 0 5u {vddd} 50u {vddd} 51u 0)
Ibias   0 ibias  pwl(0 0 5u 2u)

* dark photodiode
Iph     pdi 0    dc 0
Cpd     pdi 0    5p
Rpd     pdi pd   100

* pins low for the idle reference, then high from 45 us. They stay driven
* after vddd has gone, as from a host domain that outlives vddd.
Vtest   test_d  0 pwl(0 0 45u 0 45.02u {vddd})
Rtest   test_d  test  1k
Vinj    inj_d   0 pwl(0 0 45u 0 45.02u {vddd})
Rinj    inj_d   inj   1k
Vrange  range_d 0 pwl(0 0 45u 0 45.02u {vddd})
Rrange  range_d range 1k
Vamb    amb_d   0 pwl(0 0 45u 0 45.02u {vddd})
Ramb    amb_d   amb   1k
Crx     rx 0     5f
Cready  ready 0  5f

Xrx     pd ibias test inj range amb rx ready vdda vddd 0 gigrx

.control
set num_threads=1
save vdda vdda#branch xrx.rng xrx.rng_b xrx.en xrx.test_b xrx.data xrx.inj_b xrx.amb_en xrx.amb_en_b
tran 20n 65u 0 20n

* the pins reached the latches while vddd was up
meas tran rail find v(vdda) at=65u
meas tran on_rng find v(xrx.rng) at=49u
meas tran on_en find v(xrx.en) at=49u
meas tran on_data find v(xrx.data) at=49u
meas tran on_amb find v(xrx.amb_en) at=49u
let on = min(min(on_rng, on_en), min(on_data, on_amb)) / rail
echo "pins_on_level = $&on"

* highest active level once vddd is gone, as a share of vdda
meas tran rng max v(xrx.rng) from=60u to=65u
meas tran en max v(xrx.en) from=60u to=65u
meas tran dat max v(xrx.data) from=60u to=65u
meas tran amb max v(xrx.amb_en) from=60u to=65u
meas tran rng_b min v(xrx.rng_b) from=60u to=65u
meas tran test_b min v(xrx.test_b) from=60u to=65u
meas tran inj_b min v(xrx.inj_b) from=60u to=65u
meas tran amb_b min v(xrx.amb_en_b) from=60u to=65u
let high = max(max(rng, en), max(dat, amb))
let low = min(min(rng_b, test_b), min(inj_b, amb_b))
let absent = max(high, rail - low) / rail
echo "absent_level = $&absent"

* vdda current against the idle reference with the pins low
meas tran idle avg vdda#branch from=40u to=45u
meas tran gone avg vdda#branch from=60u to=65u
let idle_a = -idle
let excess = idle - gone
echo "ivdda_idle_a = $&idle_a"
echo "current_excess_a = $&excess"
.endc

.end
