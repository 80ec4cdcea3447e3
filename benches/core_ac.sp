gigrx core_ac: bandwidth of the TIA core alone with the 5 pF photodiode
* ============================================================================
* core_ac.sp    AC response of the core alone
* ============================================================================

* supply
Vdda    vdda   0      {vdd}

* photodiode, light draws current out of in
Iph     pdi    0      dc 0 ac 1
Cpd     pdi    0      5p
Rpd     pdi    in     100

* bias line as the bias cell's PMOS mirror output gives it
Ibias   vdda   bias   2u
Rbias   vdda   bias   100meg
Cbias   bias   0      50f

* reference as the reference cell gives it: a 1u/4u diode at 2 uA behind its
* rhigh and MIM low-pass, so VREF follows the corner as on chip
Iref    vdda   refd   2u
Xmref   refd   refd   0  0  sg13_lv_nmos w=1u l=4u ng=1
Rref    refd   vref   200k
Cref    vref   0      12p

* slicer input and wire on out
Cload   out    0      30f

Xcore   in vref out bias vdda 0 gigrx_tia_core

.control
set num_threads=1
save out

* failed measures keep these values and fail the row
let zt_ohm = 0
let bw_hz = 0

ac dec 50 1k 100meg
let zt = mag(v(out))
meas ac zt_ohm find zt at=10k
meas ac zt_max max zt
let zt_3db = zt_ohm / sqrt(2)
meas ac bw_hz when zt=zt_3db fall=last
let peaking = 20 * log10(zt_max / zt_ohm)
let peaking_db = (peaking + abs(peaking)) / 2
echo "zt_ohm = $&zt_ohm"
echo "bw_hz = $&bw_hz"
echo "peaking_db = $&peaking_db"
.endc

.end
