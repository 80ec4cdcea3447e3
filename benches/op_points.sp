gigrx op_points: core and replica operating points, dark, at 1 uA and at 1.5 uA
* ============================================================================
* op_points.sp    core and replica levels from a transient
* ============================================================================

.include $ROOT/spice/gigrx.spice

* supplies ramp up with the bias
Vdda    vdda  0  pwl(0 0 5u {vdd})
Vddd    vddd  0  pwl(0 0 5u {vddd})
Ibias   0 ibias  pwl(0 0 5u 2u)

* dark until 30 us, a 1 uA DC peak to 50 us, then 1.5 uA
Iph     pdi 0    pwl(0 0 30u 0 30.02u 1u 50u 1u 50.02u 1.5u)
Cpd     pdi 0    5p
Rpd     pdi pd   100

* receiver, test inputs low
.include $ROOT/benches/receiver.inc

.control
set num_threads=1
set cells = ( xcore xrep )
set nmos = ( xmt xm1 xm2 )
set pmos = ( xm4 xm5 )
save xrx.vref xrx.out xrx.xrep.out xrx.thr pd xrx.inr
foreach cell $cells
  save xrx.{$cell}.x xrx.{$cell}.d xrx.{$cell}.tail xrx.{$cell}.se
  foreach dev $nmos
    save @n.xrx.{$cell}.{$dev}.nsg13_lv_nmos[ids] @n.xrx.{$cell}.{$dev}.nsg13_lv_nmos[vds] @n.xrx.{$cell}.{$dev}.nsg13_lv_nmos[vdss]
  end
  foreach dev $pmos
    save @n.xrx.{$cell}.{$dev}.nsg13_lv_pmos[ids] @n.xrx.{$cell}.{$dev}.nsg13_lv_pmos[vds] @n.xrx.{$cell}.{$dev}.nsg13_lv_pmos[vdss]
  end
end

tran 20n 70u 0 20n

* levels at the end of the dark and of the light interval
foreach at 29.9u 49.9u 69.9u
  set state = dark
  if $at = 49.9u
    set state = peak
  end
  if $at = 69.9u
    set state = peak15
  end
  meas tran vref_$state find v(xrx.vref) at=$at
  meas tran out_xcore_$state find v(xrx.out) at=$at
  meas tran out_xrep_$state find v(xrx.xrep.out) at=$at
  meas tran thr_$state find v(xrx.thr) at=$at
  meas tran in_xcore_$state find v(pd) at=$at
  meas tran in_xrep_$state find v(xrx.inr) at=$at
  foreach cell $cells
    meas tran x_{$cell}_$state find v(xrx.{$cell}.x) at=$at
    meas tran d_{$cell}_$state find v(xrx.{$cell}.d) at=$at
    meas tran tail_{$cell}_$state find v(xrx.{$cell}.tail) at=$at
    meas tran se_{$cell}_$state find v(xrx.{$cell}.se) at=$at
    let gap = x_{$cell}_$state - d_{$cell}_$state
    echo "gap_{$cell}_$state = $&gap"
    foreach dev $nmos
      meas tran i_{$cell}_{$dev}_$state find @n.xrx.{$cell}.{$dev}.nsg13_lv_nmos[ids] at=$at
      let margin = @n.xrx.{$cell}.{$dev}.nsg13_lv_nmos[vds] - @n.xrx.{$cell}.{$dev}.nsg13_lv_nmos[vdss]
      meas tran margin_{$cell}_{$dev}_$state find margin at=$at
    end
    foreach dev $pmos
      meas tran i_{$cell}_{$dev}_$state find @n.xrx.{$cell}.{$dev}.nsg13_lv_pmos[ids] at=$at
      let margin = abs(@n.xrx.{$cell}.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xrx.{$cell}.{$dev}.nsg13_lv_pmos[vdss])
      meas tran margin_{$cell}_{$dev}_$state find margin at=$at
    end
  end
end
.endc

.end
