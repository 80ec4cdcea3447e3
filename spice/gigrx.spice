* ============================================================================
* gigrx.spice    receiver top level above the leaf cells
* ============================================================================

.subckt gigrx pd ibias test inj range rx ready vdda vddd vss

* bias and reference
Xbias   ibias iref icore irep inr islc iinj pgate nbias vdda vss gigrx_bias
Xref    vref iref vdda vss                           gigrx_reference

* amplifier and threshold replica
Xcore   pd vref out icore vdda vss                   gigrx_tia_core
Xrep    inr vref thr irep vdda vss                   gigrx_tia_replica

* slicer and output buffer
Xslc    out thr slc islc kick vdda vss               gigrx_slicer
Xbrx    rx slc vddd vss                              sg13g2_buf_1
Xbrdy   ready kick vddd vss                          sg13g2_buf_1

* overload clamp and ambient-light servo
Xamb    pd out inr slc blank acquired pgate nbias vdda vss gigrx_ambient
Xblank  blank kick vdda vss                          sg13g2_inv_1

* test current injector
Xbtest  en test vddd vss                             sg13g2_buf_1
Xbinj   data inj vddd vss                            sg13g2_buf_1
Xinj    pd vdda en data iinj vdda vss                gigrx_injector

* estimated wire loads between the blocks
Cw1     out  vss 10f
Cw2     thr  vss 10f
Cw3     vref vss 20f
Cw4     slc  vss 5f
Cw5     pd   vss 20f
Cw6     acquired vss 2f

.ends gigrx
