gigrx tia_ac: transimpedance, bandwidth and peaking, dark and lit
* ============================================================================
* tia_ac.sp    receiver AC response, dark and lit
* ============================================================================

.include $ROOT/spice/gigrx.spice

* supplies and bias
Vdda    vdda  0  {vdd}
Vddd    vddd  0  {vddd}
Ibias   0 ibias  2u

* photodiode
Iph     pdi 0    dc 0 ac 1
Cpd     pdi 0    5p
Rpd     pdi pd   100

* receiver, test inputs low
.include $ROOT/benches/receiver.inc

.control
set num_threads=1
save xrx.out

* DC photocurrent of each state. The rows take the worst of dark and the
* 1 uA peak (judged = 1); 1.5 uA is the peak with 50 % margin and is
* printed under its own names.
set states = ( dark lit peak15 )
set lights = ( 0 1u 1.5u )
set judged = ( 1 1 0 )

set zt_worst = 1e30
set bw_worst = 1e30
set peaking_worst = 0
let k = 0
foreach state $states
  let k = k + 1
  set light = $lights[$&k]
  set use = $judged[$&k]
  alter iph dc=$light

  * transimpedance
  ac dec 50 1k 100meg
  let zt = mag(v(xrx.out))
  meas ac zt_{$state}_ohm find zt at=10k
  meas ac zt_{$state}_max max zt
  let zt_3db = zt_{$state}_ohm / sqrt(2)
  meas ac bw_{$state}_hz when zt=zt_3db fall=last
  let rise = 20 * log10(zt_{$state}_max / zt_{$state}_ohm)
  let peaking = (rise + abs(rise)) / 2
  echo "peaking_{$state}_db = $&peaking"

  * worst of the judged states
  let lower = zt_{$state}_ohm lt $zt_worst
  let zt_min = $use * lower * zt_{$state}_ohm + (1 - $use * lower) * $zt_worst
  let lower = bw_{$state}_hz lt $bw_worst
  let bw_min = $use * lower * bw_{$state}_hz + (1 - $use * lower) * $bw_worst
  let higher = peaking gt $peaking_worst
  let peaking_max = $use * higher * peaking + (1 - $use * higher) * $peaking_worst
  set zt_worst = $&zt_min
  set bw_worst = $&bw_min
  set peaking_worst = $&peaking_max
end

echo "zt_ohm = $zt_worst"
echo "bw_hz = $bw_worst"
echo "peaking_db = $peaking_worst"
.endc

.end
