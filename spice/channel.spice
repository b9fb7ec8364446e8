* Kokra detector channel

.subckt channel vdd vss inp inn out
xbias vdd vss ib_gainp ib_gainn ib_comparator ib_shifter bias
xgain vdd vss inp inn outp outn ib_gainp ib_gainn gain_stage
xcomparator vdd vss inp inn sel selb ib_comparator comparator
xmux vdd vss outp outn sel selb a b swap_mux
xshifter vdd vss a b out ib_shifter sel selb level_shifter

* wire loads between the blocks
xw_outp outp vss cparasitic C=40f
xw_outn outn vss cparasitic C=40f
xw_sel sel vss cparasitic C=20f
xw_selb selb vss cparasitic C=20f
xw_a a vss cparasitic C=30f
xw_b b vss cparasitic C=30f
xw_out out vss cparasitic C=50f
.ends channel
