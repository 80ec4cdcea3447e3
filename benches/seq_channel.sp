gigrx sequencer through the receiver channel, modes and a late bias from the row, vddd split when asked
* ============================================================================
* seq_channel.sp    sequencer in d_cosim around the receiver
* ============================================================================

.include $ROOT/spice/gigrx.spice

.param gain_range = 0
.param amb_on     = 0
.param bias_start = 0
.param vddd_split = 0

* With vddd_split at 1, vddd sits at the far end of its range from vdda, so
* this deck sets its own vddd from the corner's vdd.
.param vddd_run   = {vddd_split > 0.5 ? (vdd < 1.15 ? 1.32 : 1.08) : vddd}
* a late ibias ramps up over 5 us from bias_start
.csparam stop_s   = {bias_start > 0 ? 97u + bias_start : 92u}
.csparam end_s    = {bias_start > 0 ? 96.9u + bias_start : 91.9u}

* ----------------------------------------------------------------------------
* Supplies, bias and photodiode
* ----------------------------------------------------------------------------

Vdda   vdda   0    PWL(0 0 5u {vdd})
Vddd   vddd   0    PWL(0 0 5u {vddd_run})
Vss    vss    0    0
Ibias  0      ibias PWL(0 0 {1n + bias_start} 0 {5u + bias_start} 2u)

* light draws current out of pd
Iph    pdi    0    DC 0
Cpd    pdi    0    5p
Rpd    pdi    pd   100

* ----------------------------------------------------------------------------
* Receiver
* ----------------------------------------------------------------------------

Xrx pd ibias test inj range amb rx ready vdda vddd vss gigrx

* ----------------------------------------------------------------------------
* Clock, reset and test
* ----------------------------------------------------------------------------

* test follows the supply ramp and is high when rst_n is released. The run
* starts when ready rises at the end of the receiver's power-up blanking,
* which follows ibias.
Vclk   clk    0    PULSE(0 {vddd_run} 0 2n 2n 29.25n 62.5n)
Vrst   rst_n  0    PWL(0 0 5u 0 5.002u {vddd_run})
Vtest  test_src 0  PWL(0 0 5u {vddd_run})
Rtest  test_src test 1k
Vamb   amb_src  0  PWL(0 0 5u {amb_on * vddd_run})
Ramb   amb_src  amb  1k

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

* Both thresholds sit at vddd/2, because an input between them reads X and
* Icarus would count a clock edge through X twice.
Aadc   [clk rst_n test_src ready rx] [clk_d rst_d test_d ready_d rx_d] to_logic
.model to_logic adc_bridge in_low={vddd_run/2} in_high={vddd_run/2}

* The wrapper adds the sequencer's compare count to its outputs.
Aseq   [clk_d rst_d test_d ready_d rx_d]
+      [inj_d pass_d done_d err_d5 err_d4 err_d3 err_d2 err_d1 err_d0
+       chk_d5 chk_d4 chk_d3 chk_d2 chk_d1 chk_d0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gigrx_seq_probe.vvp"]

Adac   [inj_d pass_d done_d err_d5 err_d4 err_d3 err_d2 err_d1 err_d0]
+      [inj_seq pass done err5 err4 err3 err2 err1 err0] to_level
Achk   [chk_d5 chk_d4 chk_d3 chk_d2 chk_d1 chk_d0]
+      [chk5 chk4 chk3 chk2 chk1 chk0] to_level
.model to_level dac_bridge out_low=0 out_high={vddd_run} out_undef={vddd_run/2} t_rise=2n t_fall=2n

Rinj   inj_seq inj 1k
Crx    rx     0    5f
Cready ready  0    5f
* range is set from the row: 1 selects the low range from the start, so
* that the injector sinks 8 uA
Vrange range_d 0   PWL(0 0 5u {gain_range * vddd_run})
Rrange range_d range 1k

* ----------------------------------------------------------------------------
* Run and result
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vddd) v(inj) v(rx) v(ready) v(pass) v(done) v(err5) v(err4) v(err3) v(err2) v(err1) v(err0)
save v(chk5) v(chk4) v(chk3) v(chk2) v(chk1) v(chk0)
tran 10n $&stop_s

* edges of the pattern for the latency
set wr_singlescale
set wr_vecnames
wrdata seq_edges.txt v(inj) v(rx)

meas tran level_vddd find v(vddd)  at=$&end_s
meas tran level_pass find v(pass)  at=$&end_s
meas tran level_done find v(done)  at=$&end_s
meas tran level_err5 find v(err5)  at=$&end_s
meas tran level_err4 find v(err4)  at=$&end_s
meas tran level_err3 find v(err3)  at=$&end_s
meas tran level_err2 find v(err2)  at=$&end_s
meas tran level_err1 find v(err1)  at=$&end_s
meas tran level_err0 find v(err0)  at=$&end_s
meas tran level_chk5 find v(chk5)  at=$&end_s
meas tran level_chk4 find v(chk4)  at=$&end_s
meas tran level_chk3 find v(chk3)  at=$&end_s
meas tran level_chk2 find v(chk2)  at=$&end_s
meas tran level_chk1 find v(chk1)  at=$&end_s
meas tran level_chk0 find v(chk0)  at=$&end_s

let half     = level_vddd / 2
let pass_bit = level_pass gt half
let done_bit = level_done gt half
let count    = 32 * (level_err5 gt half) + 16 * (level_err4 gt half) + 8 * (level_err3 gt half)
let count    = count + 4 * (level_err2 gt half) + 2 * (level_err1 gt half) + (level_err0 gt half)
let compared = 32 * (level_chk5 gt half) + 16 * (level_chk4 gt half) + 8 * (level_chk3 gt half)
let compared = compared + 4 * (level_chk2 gt half) + 2 * (level_chk1 gt half) + (level_chk0 gt half)

echo pass = $&pass_bit
echo done = $&done_bit
echo errors = $&count
echo bits = $&compared
.endc

.end
