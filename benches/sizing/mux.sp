* ms_psmux2_1 edges and pulses against mux2_1, $corner corner
.lib $models $corner
.include $cdl
.include $kitcells
.option scale=1e-6
.temp $temp

vdd vdd 0 $vdd

$stimuli

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p $stop 0 1p
wrdata $out $probes
.endc
.end
