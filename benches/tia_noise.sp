gigrx tia_noise: input-referred noise current, 1 kHz to 2 MHz
* ============================================================================
* tia_noise.sp    input-referred noise at the decision point
* ============================================================================

.include $ROOT/spice/gigrx.spice

* ----------------------------------------------------------------------------
* Supplies, bias and photodiode
* ----------------------------------------------------------------------------

Vdda    vdda  0    {vdd}
Vddd    vddd  0    {vddd}
Ibias   0     ibias 2u

* light draws current out of pd
Iph     pdi   0    DC 0 AC 1
Cpd     pdi   0    5p
Rpd     pdi   pd   100

* ----------------------------------------------------------------------------
* Receiver, test inputs low
* ----------------------------------------------------------------------------

.include $ROOT/benches/receiver.inc

* With amb high the operating point has a second solution with the servo's
* source on and below asserted, which a dark power-up never reaches (the
* source stays off and out at its dark level), so the hold is steered low.
.if (amb_on == 1)
.nodeset v(xrx.xamb.hold)=0
.endif

* ----------------------------------------------------------------------------
* Noise and feedback resistance
* ----------------------------------------------------------------------------

* KLU gives wrong noise, so the default solver stays. The trailing 1 keeps
* every device's contribution in the spectrum plot for the budget. ngspice
* integrates only up to the last point of the sweep, so the sweep starts at
* 957.3 Hz, which puts its last point at 2.0001 MHz and the band inside it.
.control
set num_threads=1
set filetype=ascii

* decision point, where the slicer compares out with thr
noise v(xrx.out, xrx.thr) iph dec 50 957.3 2meg 1
setplot noise1
write noise_decision.raw all
setplot noise2
echo "in_rms_a = $&inoise_total"
echo "in_rms_a = $&inoise_total" > in_rms_a.txt

* amplifier output alone
noise v(xrx.out) iph dec 50 957.3 2meg 1
setplot noise3
write noise_out.raw all
setplot noise4
echo "in_out_rms_a = $&inoise_total"

* decision point over the band that the long records pass, for their noise
noise v(xrx.out, xrx.thr) iph dec 20 957.3 100meg
setplot noise6
echo "out_wide_rms_v = $&onoise_total"
echo "out_wide_rms_v = $&onoise_total" > out_wide_rms_v.txt

* RF from a 100 nA step, the reference for its 4kT/R check. The range and
* amb are set to 0 first, because the check is on the core's own RF and the
* servo would take the step.
alter vrange dc=0
alter vamb dc=0
op
let drop = v(xrx.out) - v(pd)
set dark_drop = "$&drop"
alter iph dc = 100n
op
let rf_ohm = (v(xrx.out) - v(pd) - $dark_drop) / 100n
echo "rf_ohm = $&rf_ohm" > rf_ohm.txt
.endc

.end
