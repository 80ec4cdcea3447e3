gigrx tia_ac: transimpedance, bandwidth, peaking and core headroom
* ============================================================================
* tia_ac.sp    receiver AC response and core headroom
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

* core headroom, dark then at a 1 uA DC peak
set headroom = 10
foreach light 0 1u
  alter iph dc=$light
  op
  let headroom = $headroom
  foreach dev xmt xm1 xm2
    let margin = @n.xrx.xcore.{$dev}.nsg13_lv_nmos[vds] - @n.xrx.xcore.{$dev}.nsg13_lv_nmos[vdss]
    let headroom = (headroom + margin - abs(headroom - margin)) / 2
    echo "margin_{$dev}_{$light} = $&margin"
  end
  foreach dev xm4 xm5
    let margin = abs(@n.xrx.xcore.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xrx.xcore.{$dev}.nsg13_lv_pmos[vdss])
    let headroom = (headroom + margin - abs(headroom - margin)) / 2
    echo "margin_{$dev}_{$light} = $&margin"
  end
  set headroom = $&headroom
end
alter iph dc=0

* transimpedance
ac dec 50 1k 100meg
let zt = mag(v(xrx.out))
meas ac zt_ohm find zt at=10k
meas ac zt_max max zt
let zt_3db = zt_ohm / sqrt(2)
meas ac bw_hz when zt=zt_3db fall=last
let peaking = 20 * log10(zt_max / zt_ohm)
let peaking_db = (peaking + abs(peaking)) / 2
echo "zt_ohm = $&zt_ohm"
echo "bw_hz = $&bw_hz"
echo "peaking_db = $&peaking_db"
echo "headroom_v = $headroom"
.endc

.end
