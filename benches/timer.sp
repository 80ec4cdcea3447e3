gigrx timer: length of the servo's forced-acquisition timer
* ============================================================================
* timer.sp    forced-acquisition timer under steady light
* ============================================================================

.include $ROOT/spice/gigrx.spice

* supplies ramp up with the bias
Vdda    vdda  0  pwl(0 0 5u {vdd})
Vddd    vddd  0  pwl(0 0 5u {vddd})
Ibias   0 ibias  pwl(0 0 5u 2u)

* 2 uA of steady light from 30 us holds out above the threshold
Iph     pdi 0    pwl(0 0 30u 0 30.02u 2u)
Cpd     pdi 0    5p
Rpd     pdi pd   100

* receiver, test inputs low
.include $ROOT/benches/receiver.inc

.control
set num_threads=1
save xrx.slc xrx.xamb.forced vdda

tran 10n 50u 0 10n

* both measures must succeed, or the run is void
meas tran vhalf find v(vdda) at=29u
let level = vhalf / 2
meas tran slc_rise when v(xrx.slc)=$&level rise=1 from=29u
meas tran forced_rise when v(xrx.xamb.forced)=$&level rise=1 from=29u
let timer_s = forced_rise - slc_rise
echo "timer_s = $&timer_s"
.endc

.end
