gigrx split_supply: range and test at full level with vddd 1.32 V at ss, 1.08 V at tt and ff
* ============================================================================
* split_supply.sp    level shifters with vddd at the far end of its range
* ============================================================================

.include $ROOT/spice/gigrx.spice

* vddd sits at the other end of its range from vdda: 1.32 V against the
* slow corners' 1.08 V, and 1.08 V against 1.2 V and 1.32 V
.param vddd_split = {vdd < 1.15 ? 1.32 : 1.08}

Vdda    vdda  0  {vdd}
Vddd    vddd  0  {vddd_split}
Ibias   0 ibias  2u

Iph     pdi 0    dc 0
Cpd     pdi 0    5p
Rpd     pdi pd   100

.include $ROOT/benches/receiver.inc

.control
set num_threads=1
save pd vdda vddd xrx.out xrx.rng xrx.rng_b xrx.en xrx.data xrx.xrange.tap

* ----------------------------------------------------------------------------
* Pins low
* ----------------------------------------------------------------------------

alter vrange dc=0
alter vtest dc=0
alter vinj dc=0
op
let value = v(vddd)
set high = "$&value"
echo "vddd_v = $high"
* share of vdda by which each shifted gate stands from its wrong rail
let share = min(1 - v(xrx.rng) / v(vdda), v(xrx.rng_b) / v(vdda))
let share = min(share, min(1 - v(xrx.en) / v(vdda), 1 - v(xrx.data) / v(vdda)))
set low_share = "$&share"

* ----------------------------------------------------------------------------
* Pins high
* ----------------------------------------------------------------------------

alter vrange dc=$high
alter vtest dc=$high
alter vinj dc=$high
op
let share = min(v(xrx.rng) / v(vdda), 1 - v(xrx.rng_b) / v(vdda))
let share = min(share, min(v(xrx.en) / v(vdda), v(xrx.data) / v(vdda)))
let full_level = min(share, $low_share)
echo "full_level = $&full_level"

* injector current in the low range, read as the drop across RF and RF2
let value = v(xrx.out) - v(pd)
set drop_on = "$&value"
alter vinj dc=0
op
let value = $drop_on - (v(xrx.out) - v(pd))
set inj_drop = "$&value"

* the switch's share of the feedback drop at 8 uA
alter vtest dc=0
op
let value = v(pd) - v(xrx.xrange.tap)
set switch_dark = "$&value"
let value = v(xrx.xrange.tap) - v(xrx.out)
set rf2_dark = "$&value"
let value = v(xrx.out) - v(pd)
set drop_dark = "$&value"
alter iph dc=8u
op
let ron_ratio = (v(pd) - v(xrx.xrange.tap) - $switch_dark) / (v(xrx.xrange.tap) - v(xrx.out) - $rf2_dark)
let rf_low = (v(xrx.out) - v(pd) - $drop_dark) / 8u
let inj_low = $inj_drop / rf_low
echo "ron_ratio = $&ron_ratio"
echo "inj_low_a = $&inj_low"
.endc

.end
