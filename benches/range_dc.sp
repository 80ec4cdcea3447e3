gigrx range_dc: switch on-resistance, range ratio and injector ratio at DC
* ============================================================================
* range_dc.sp    range switch and injector at their operating points
* ============================================================================

.include $ROOT/spice/gigrx.spice

Vdda    vdda  0  {vdd}
Vddd    vddd  0  {vddd}
Ibias   0 ibias  2u

Iph     pdi 0    dc 0
Cpd     pdi 0    5p
Rpd     pdi pd   100

.include $ROOT/benches/receiver.inc

.control
set num_threads=1
save pd xrx.out xrx.xrange.tap vddd

* Each op opens a new plot, so values are carried between them in
* variables.

* ----------------------------------------------------------------------------
* Feedback resistance in each range
* ----------------------------------------------------------------------------

alter vrange dc=0
alter iph dc=0
op
let value = v(vddd)
set high = "$&value"
let value = v(xrx.out) - v(pd)
set drop_dark = "$&value"
alter iph dc=1u
op
let value = (v(xrx.out) - v(pd) - $drop_dark) / 1u
set rf_high = "$&value"

* The low range is read from a dark point and from 4 uA and 8 uA, half and
* all of the 8 uA design peak. The switch's share is taken from the change
* of each drop, so leakage offsets in the dark cancel.
alter vrange dc=$high
alter iph dc=0
op
let value = v(xrx.out) - v(pd)
set drop_dark = "$&value"
let value = v(pd) - v(xrx.xrange.tap)
set switch_dark = "$&value"
let value = v(xrx.xrange.tap) - v(xrx.out)
set rf2_dark = "$&value"

set lights = ( 4u 8u )
foreach light $lights
  alter iph dc=$light
  op
  let ron_ratio = (v(pd) - v(xrx.xrange.tap) - $switch_dark) / (v(xrx.xrange.tap) - v(xrx.out) - $rf2_dark)
  echo "ron_ratio = $&ron_ratio"
end
let value = (v(xrx.out) - v(pd) - $drop_dark) / 8u
set rf_low = "$&value"
let range_ratio = $rf_high / $rf_low
echo "rf_high_ohm = $rf_high"
echo "rf_low_ohm = $rf_low"
echo "range_ratio = $&range_ratio"

* ----------------------------------------------------------------------------
* Injector current in each range
* ----------------------------------------------------------------------------

alter iph dc=0
alter vtest dc=$high
alter vinj dc=0
alter vrange dc=0
op
let value = v(xrx.out) - v(pd)
set drop_off = "$&value"
alter vinj dc=$high
op
let value = (v(xrx.out) - v(pd) - $drop_off) / $rf_high
set inj_high = "$&value"

alter vinj dc=0
alter vrange dc=$high
op
let value = v(xrx.out) - v(pd)
set drop_off = "$&value"
alter vinj dc=$high
op
let inj_low = (v(xrx.out) - v(pd) - $drop_off) / $rf_low

let inj_ratio = inj_low / $inj_high
let tracking = inj_ratio * $rf_low / $rf_high
echo "inj_high_a = $inj_high"
echo "inj_low_a = $&inj_low"
echo "inj_ratio = $&inj_ratio"
echo "inj_tracking = $&tracking"
.endc

.end
