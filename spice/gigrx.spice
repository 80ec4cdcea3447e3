* ============================================================================
* gigrx.spice    receiver top level above the leaf cells
* ============================================================================

.subckt gigrx pd ibias test inj range amb rx ready vdda vddd vss

* bias and reference
Xbias   ibias iref icore irep inr islc iinj pgate nbias vdda vss gigrx_bias
Xref    vref iref vdda vss                           gigrx_reference

* amplifier and threshold replica
Xcore   pd vref out icore vdda vss                   gigrx_tia_core
Xrep    inr vref thr irep vdda vss                   gigrx_tia_replica

* slicer and output buffer
Xslc    out thr slc islc lift release vdda vss       gigrx_slicer
Xbrx    rx slc vddd vss                              sg13g2_buf_1

* power-up blanking and ready
Xpwr    pgate nbias acquired blank lift release vdda vss gigrx_powerup
Xbrdy   ready release vddd vss                       sg13g2_buf_1

* level shifters from the vddd pins
Xlrange range rng rng_b vddd vdda vss                gigrx_level
Xltest  test en test_b vddd vdda vss                 gigrx_level
Xlinj   inj data inj_b vddd vdda vss                 gigrx_level
Xlamb   amb amb_en amb_en_b vddd vdda vss           gigrx_level

* low gain range and test current injector
Xrange  pd out rng rng_b vdda vss                    gigrx_range
Xinj    pd vdda en data rng rng_b iinj vdda vss      gigrx_injector

* overload clamp into pd
Xclamp  pd inr rng_b nbias vdda vss                  gigrx_clamp

* ambient-light servo, enabled by amb
Xamb    pd out inr slc blank lift acquired pgate nbias amb_en amb_en_b vdda vss gigrx_ambient

* estimated wire loads between the blocks
Cw1     out  vss 10f
Cw2     thr  vss 10f
Cw3     vref vss 20f
Cw4     slc  vss 5f
Cw5     pd   vss 20f
Cw6     release vss 10f
Cw7     acquired vss 2f
Cw8     amb_en vss 5f
Cw9     amb_en_b vss 5f

.ends gigrx
