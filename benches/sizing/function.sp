* ms_psbuf_2 function with long holds, $corner corner
.lib $models $corner
.include $cdl
.option scale=1e-6
.temp $temp

vdd vdd 0 $vdd

* fast (20 ps) then slow (20 ns) edges, each followed by a 50 ns hold
va_function a_function 0 pwl(0 0 2n 0 2.02n $vdd 52n $vdd 52.02n 0 102n 0 122n $vdd 172n $vdd 192n 0 242n 0)
xfunction a_function x_function vdd 0 ms_psbuf_2
cfunction x_function 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 242n 0 5p
wrdata $out $probes
.endc
.end
