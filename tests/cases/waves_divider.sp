waves divider
*-------------------------------------------------------------------------------
* waves_divider.sp  known waveforms in every ngspice output format
*-------------------------------------------------------------------------------

.subckt half a
r1 a y 1k
r2 y 0 1k
.ends

v1 in 0 pwl(0 0 1n 1 2n 1 3n -1 4n -1)
x1 in half

.tran 10p 4n

.control
set num_threads=1
run
set filetype=ascii
write divider_raw.txt
wrdata divider_paired.txt v(in) v(x1.y) i(v1)
set wr_singlescale
wrdata divider_single.txt v(in) v(x1.y) i(v1)
set wr_vecnames
wrdata divider_names.txt v(in) v(x1.y) i(v1)
.endc

.end
