gigrx tia_noise: input-referred noise current, 1 kHz to 2 MHz
* ============================================================================
* tia_noise.sp    input-referred noise of the receiver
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

* KLU gives wrong noise, so the default solver stays
noise v(xrx.out) iph dec 50 1k 2meg
setplot noise2
echo "in_rms_a = $&inoise_total"
.endc

.end
