gigrx supply_ac: supply rejection at the decision point
* ============================================================================
* supply_ac.sp    gain from vdda ripple to out - thr, dark
* ============================================================================

.include $ROOT/spice/gigrx.spice

Vdda    vdda  0  dc {vdd} ac 1
Vddd    vddd  0  {vddd}
Ibias   0 ibias  2u

* photodiode, dark
Iph     pdi 0    dc 0
Cpd     pdi 0    5p
Rpd     pdi pd   100

* receiver, test inputs low
.include $ROOT/benches/receiver.inc

.control
set num_threads=1
save xrx.out xrx.thr

* margin of the decision in the dark
op
let margin = v(xrx.thr) - v(xrx.out)
echo "dark_margin_v = $&margin"

ac dec 20 1k 100meg
let decision = mag(v(xrx.out) - v(xrx.thr))
meas ac gain_10k  find decision at=10k
meas ac gain_100k find decision at=100k
meas ac gain_1meg find decision at=1meg
meas ac gain_3meg find decision at=3meg
meas ac gain_10meg find decision at=10meg
meas ac gain_max  max decision
set wr_singlescale
set wr_vecnames
wrdata supply_ac.txt decision
.endc

.end
