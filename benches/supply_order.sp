gigrx supply_order: shifted pins with vdda up 20 us before vddd, and vddd before vdda
* ============================================================================
* supply_order.sp    level shifter states for either supply order
* ============================================================================

.include $ROOT/spice/gigrx.spice

.param first_late = 0

* vdda first by default; first_late = 1 brings vddd up first
Vdda    vdda  0  pwl(0 0 {1u + first_late * 20u} 0 {5u + first_late * 20u} {vdd})
Vddd    vddd  0  pwl(0 0 {21u - first_late * 20u} 0 {25u - first_late * 20u} {vddd})
Ibias   0 ibias  pwl(0 0 5u 2u)

Iph     pdi 0    dc 0
Cpd     pdi 0    5p
Rpd     pdi pd   100

.include $ROOT/benches/receiver.inc

.control
set num_threads=1
save vdda vddd xrx.rng xrx.en xrx.data i(vdda) i(vddd)

tran 10n 40u 0 10n

* shifted levels just before the second supply arrives, and highest level
* after both, as a share of the final vdda
meas tran early_rng find v(xrx.rng) at=20u
meas tran early_en find v(xrx.en) at=20u
meas tran early_data find v(xrx.data) at=20u
meas tran peak_rng max v(xrx.rng) from=6u to=20u
meas tran late_rng max v(xrx.rng) from=35u to=40u
meas tran late_en max v(xrx.en) from=35u to=40u
meas tran late_data max v(xrx.data) from=35u to=40u
meas tran rail find v(vdda) at=40u
let early = max(early_rng, max(early_en, early_data)) / rail
let late = max(late_rng, max(late_en, late_data)) / rail
echo "early_level = $&early"
echo "settled_level = $&late"
.endc

.end
