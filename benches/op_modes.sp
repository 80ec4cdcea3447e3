gigrx op_modes: clamp, range switch and servo operating points in the states of the modes
* ============================================================================
* op_modes.sp    operating points of the modes from a transient
* ============================================================================

.include $ROOT/spice/gigrx.spice

* state 0 dark, 1 at 1 uA and 2 at 10 uA DC in the high range, 3 at 50 uA DC
* in the low range, 4 with 20 uA of ambient light and amb high
.param state      = 0
.param light      = {state == 1 ? 1u : state == 2 ? 10u : state == 3 ? 50u : state == 4 ? 20u : 0}

* supplies ramp up with the bias, light present from power-up
Vdda    vdda  0  pwl(0 0 5u {vdd})
Vddd    vddd  0  pwl(0 0 5u {vddd})
Ibias   0 ibias  pwl(0 0 5u 2u)
Iph     pdi 0    {light}
Cpd     pdi 0    5p
Rpd     pdi pd   100

* receiver, test inputs low; the mode pins are set after its defaults,
* since a later .param takes the place of an earlier one
.include $ROOT/benches/receiver.inc
.param gain_range = {state == 3 ? 1 : 0}
.param amb_on     = {state == 4 ? 1 : 0}

.control
set num_threads=1
save xrx.out xrx.thr xrx.inr pd vdda xrx.xclamp.gate xrx.xrange.tap xrx.xamb.hold xrx.acquired
save @n.xrx.xclamp.xmc.nsg13_lv_pmos[ids] @n.xrx.xclamp.xmc.nsg13_lv_pmos[vds] @n.xrx.xclamp.xmc.nsg13_lv_pmos[vdss]
save @n.xrx.xamb.xmt2.nsg13_lv_pmos[ids] @n.xrx.xamb.xmt2.nsg13_lv_pmos[vds] @n.xrx.xamb.xmt2.nsg13_lv_pmos[vdss]
save @n.xrx.xrange.xmn1.nsg13_lv_nmos[ids] @n.xrx.xrange.xmp1.nsg13_lv_pmos[ids]

tran 50n 70u 0 50n

* levels
meas tran out_v find v(xrx.out) at=69.9u
meas tran thr_v find v(xrx.thr) at=69.9u
meas tran pd_v find v(pd) at=69.9u
meas tran inr_v find v(xrx.inr) at=69.9u
meas tran acquired_v find v(xrx.acquired) at=69.9u

* clamp device MC
let vsg = v(vdda) - v(xrx.xclamp.gate)
meas tran clamp_vsg_v find vsg at=69.9u
meas tran clamp_a find @n.xrx.xclamp.xmc.nsg13_lv_pmos[ids] at=69.9u
let margin = abs(@n.xrx.xclamp.xmc.nsg13_lv_pmos[vds]) - abs(@n.xrx.xclamp.xmc.nsg13_lv_pmos[vdss])
meas tran clamp_margin_v find margin at=69.9u

* range switch
let drop = v(xrx.xrange.tap) - v(pd)
meas tran switch_drop_v find drop at=69.9u
meas tran switch_n_a find @n.xrx.xrange.xmn1.nsg13_lv_nmos[ids] at=69.9u
meas tran switch_p_a find @n.xrx.xrange.xmp1.nsg13_lv_pmos[ids] at=69.9u

* servo source MT2
meas tran servo_hold_v find v(xrx.xamb.hold) at=69.9u
meas tran servo_a find @n.xrx.xamb.xmt2.nsg13_lv_pmos[ids] at=69.9u
let margin = abs(@n.xrx.xamb.xmt2.nsg13_lv_pmos[vds]) - abs(@n.xrx.xamb.xmt2.nsg13_lv_pmos[vdss])
meas tran servo_margin_v find margin at=69.9u
.endc

.end
