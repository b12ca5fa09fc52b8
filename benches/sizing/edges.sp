* ms_psbuf_2 edges and pulses against buf_2, $corner corner
.lib $models $corner
.include $cdl
.include $kitcells
.option scale=1e-6
.temp $temp

vdd vdd 0 $vdd

* 50 ps edges at 10 fF
va_delay a_delay 0 pwl(0 0 1n 0 1.05n $vdd 4n $vdd 4.05n 0)
xdelay a_delay x_delay vdd 0 ms_psbuf_2
cdelay x_delay 0 10f
va_buffer a_buffer 0 pwl(0 0 1n 0 1.05n $vdd 4n $vdd 4.05n 0)
xbuffer a_buffer 0 0 vdd vdd x_buffer sky130_fd_sc_hd__buf_2
cbuffer x_buffer 0 10f

* pulses with 20 ps edges, width between the 50% crossings
$pulses

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 7n 0 1p
wrdata $out $probes
.endc
.end
