dh_stnand2_1 schematic thresholds, one input and both inputs swept
* ------------------------------------------------------------------------------
* stnand2_tied.sp   Schmitt NAND2 thresholds with tied inputs
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 25

* mode 1 sweeps A, mode 2 sweeps B and mode 3 sweeps both
* a held input sits at VDD
.param vdd=1.2 mode=1 p3nm=550
.param sa={mode==2 ? 0 : 1} sb={mode==1 ? 0 : 1}

* ==============================================================================
* Stimulus
* ==============================================================================

* ngspice pastes a braced value into a B-source as bare text, so sums stay
* outside the braces
VDD vdd 0 {vdd}
VSS vss 0 0
VIN sweep 0 0
BA  a 0 V = {vdd} + {sa}*(V(sweep) - {vdd})
BB  b 0 V = {vdd} + {sb}*(V(sweep) - {vdd})

* ==============================================================================
* Schmitt NAND2
* ==============================================================================

* N stack from VSS: A, B, nmid, A, B
XN1A n1   a vss  vss sg13_lv_nmos w=0.74u l=0.13u
XN1B nmid b n1   vss sg13_lv_nmos w=0.74u l=0.13u
XN2A n2   a nmid vss sg13_lv_nmos w=0.74u l=0.13u
XN2B y    b n2   vss sg13_lv_nmos w=0.74u l=0.13u
XN3  vdd  y nmid vss sg13_lv_nmos w=0.42u l=0.13u

* P pairs in parallel
XP1A pmid a vdd  vdd sg13_lv_pmos w=1.12u l=0.13u
XP1B pmid b vdd  vdd sg13_lv_pmos w=1.12u l=0.13u
XP2A y    a pmid vdd sg13_lv_pmos w=1.12u l=0.13u
XP2B y    b pmid vdd sg13_lv_pmos w=1.12u l=0.13u
XP3  vss  y pmid vdd sg13_lv_pmos w={p3nm*1n} l=0.13u

* ==============================================================================
* Sweeps
* ==============================================================================

.control
set num_threads=1
set modes = ( a b tied )

foreach width 550 150
  foreach mode 1 2 3
    alterparam p3nm = $width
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
    set tag = p3_{$width}n_$modes[$mode]
    echo "{$tag}_vlh_mv    = $&vlh_mv"
    echo "{$tag}_vhl_mv    = $&vhl_mv"
    echo "{$tag}_hw_mv     = $&hw_mv"
    echo "{$tag}_margin_mv = $&margin_mv"
    destroy all
  end
end
.endc

.end
