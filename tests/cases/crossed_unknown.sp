* crossed deck case
*-------------------------------------------------------------------------------
* crossed_unknown.sp  instance of a cell that no block defines
*-------------------------------------------------------------------------------
xmystery a b vss nosuchcell
.end
