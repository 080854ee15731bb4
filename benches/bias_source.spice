* gigrail bias source with a compliance: a PMOS mirror from vdd into ib, fed with 10 uA
* It runs from vdd through Vbias, so the macro's own supply current is i(vdd) less i(vbias). With
* ib_with_pd its reference switches on as pd falls.
.param ib_on=1
.param ib_with_pd=0
Vbias vdd vbias 0
Iref pref 0 pwl(0 {10u*ib_on*(1-ib_with_pd)} {pd_edge} {10u*ib_on*(1-ib_with_pd)} {pd_edge+10n} {10u*ib_on})
XPR pref pref vbias vbias sg13_lv_pmos w=20u l=2u ng=4
XPO ibsrc pref vbias vbias sg13_lv_pmos w=20u l=2u ng=4
Vib ibsrc ib 0
