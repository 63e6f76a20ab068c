* crossed deck case
*-------------------------------------------------------------------------------
* crossed_deck.sp  bias block with one kit load
*-------------------------------------------------------------------------------
xbias en_data en_clk out nb vref vcc vdd vss bias
xload out out vss vss sg13_lv_nmos w=2u l=0.5u
.end
