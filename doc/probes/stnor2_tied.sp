dh_stnor2_1 schematic thresholds, one input and both inputs swept
* ------------------------------------------------------------------------------
* stnor2_tied.sp   Schmitt NOR2 thresholds with tied inputs
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 25

* mode 1 sweeps A, mode 2 sweeps B and mode 3 sweeps both
* a held input sits at VSS
.param vdd=1.2 mode=1 n3nm=420
.param sa={mode==2 ? 0 : 1} sb={mode==1 ? 0 : 1}

* ==============================================================================
* Stimulus
* ==============================================================================

VDD vdd 0 {vdd}
VSS vss 0 0
VIN sweep 0 0
BA  a 0 V = {sa}*V(sweep)
BB  b 0 V = {sb}*V(sweep)

* ==============================================================================
* Schmitt NOR2
* ==============================================================================

* P stack from VDD: A, B, pmid, A, B
XP1A p1   a vdd  vdd sg13_lv_pmos w=1.12u l=0.13u
XP1B pmid b p1   vdd sg13_lv_pmos w=1.12u l=0.13u
XP2A p2   a pmid vdd sg13_lv_pmos w=1.12u l=0.13u
XP2B y    b p2   vdd sg13_lv_pmos w=1.12u l=0.13u
XP3  vss  y pmid vdd sg13_lv_pmos w=0.55u l=0.13u

* N pairs in parallel
XN1A nmid a vss  vss sg13_lv_nmos w=0.74u l=0.13u
XN1B nmid b vss  vss sg13_lv_nmos w=0.74u l=0.13u
XN2A y    a nmid vss sg13_lv_nmos w=0.74u l=0.13u
XN2B y    b nmid vss sg13_lv_nmos w=0.74u l=0.13u
XN3  vdd  y nmid vss sg13_lv_nmos w={n3nm*1n} l=0.13u

* ==============================================================================
* Sweeps
* ==============================================================================

.control
set num_threads=1
set modes = ( a b tied )

foreach width 420 150
  foreach mode 1 2 3
    alterparam n3nm = $width
    alterparam mode = $mode
    reset

    dc VIN 0 1.2 1m
    meas dc vlh find v(sweep) when v(y)=0.6 fall=1
    let vlh_mv = floor(vlh*10000 + 0.5)/10
    set rising = $&vlh_mv

    dc VIN 1.2 0 -1m
    meas dc vhl find v(sweep) when v(y)=0.6 rise=1
    let vhl_mv = floor(vhl*10000 + 0.5)/10
    let vlh_mv = $rising

    let hw_mv     = vlh_mv - vhl_mv
    let margin_mv = min(vlh_mv - 600, 600 - vhl_mv)
    set tag = n3_{$width}n_$modes[$mode]
    echo "{$tag}_vlh_mv    = $&vlh_mv"
    echo "{$tag}_vhl_mv    = $&vhl_mv"
    echo "{$tag}_hw_mv     = $&hw_mv"
    echo "{$tag}_margin_mv = $&margin_mv"
    destroy all
  end
end
.endc

.end
