gigrx tia_ac: transimpedance, bandwidth and peaking, dark and lit
* ============================================================================
* tia_ac.sp    receiver AC response, dark and lit
* ============================================================================

.include $ROOT/spice/gigrx.spice

* supplies and bias
Vdda    vdda  0  {vdd}
Vddd    vddd  0  {vddd}
Ibias   0 ibias  2u

* photodiode, 5 pF unless the characterisation sweeps it
.param cpd = 5p
Iph     pdi 0    dc 0 ac 1
Cpd     pdi 0    {cpd}
Rpd     pdi pd   100

* receiver, test inputs low
.include $ROOT/benches/receiver.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xrx.out

* DC photocurrent of each state. The rows judge the dark and the 1 uA peak,
* so their figures are printed for both; 1.5 uA is the peak with 50 %
* margin and is printed under its own names alone. The low range takes
* 8 times the light, as its threshold does.
set states = ( dark lit peak15 )
set lights = ( 0 1u 1.5u )
set judged = ( 1 1 0 )
let scale = 1 + 7 * (@vrange[dc] gt 0)

let k = 0
foreach state $states
  let k = k + 1
  let light = $lights[$&k] * scale
  set use = $judged[$&k]
  alter iph dc=$&light

  * transimpedance
  ac dec 50 1k 100meg
  let zt = mag(v(xrx.out))
  wrdata tia_ac_{$state}.txt zt
  meas ac zt_{$state}_ohm find zt at=10k
  meas ac zt_{$state}_max max zt
  let zt_3db = zt_{$state}_ohm / sqrt(2)
  meas ac bw_{$state}_hz when zt=zt_3db fall=last
  let rise = 20 * log10(zt_{$state}_max / zt_{$state}_ohm)
  let peaking = (rise + abs(rise)) / 2
  echo "peaking_{$state}_db = $&peaking"

  * judged states under the rows' names
  let zt_state = zt_{$state}_ohm
  let bw_state = bw_{$state}_hz
  if $use = 1
    echo "zt_ohm = $&zt_state"
    echo "bw_hz = $&bw_state"
    echo "peaking_db = $&peaking"
  end
end
.endc

.end
