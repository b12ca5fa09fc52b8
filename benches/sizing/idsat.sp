* saturation currents of the opposing pairs, Vgs = Vds = $vdd
.lib $models tt
.option scale=1e-6
.temp 25

vdd vdd 0 $vdd
vpull_up pull_up 0 0
vweak_up weak_up 0 0
vpull_down pull_down 0 $vdd
vweak_down weak_down 0 $vdd
vrise_stack rise_stack 0 $vdd
vrise_keeper rise_keeper 0 0
vfall_stack fall_stack 0 0
vfall_keeper fall_keeper 0 $vdd
vscale scale 0 $vdd

xpull_up pull_up 0 vdd vdd sky130_fd_pr__pfet_01v8 $pull_up
xweak_up weak_up 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt $weak_up
xpull_down pull_down vdd 0 0 sky130_fd_pr__nfet_01v8 $pull_down
xweak_down weak_down vdd 0 0 sky130_fd_pr__nfet_01v8 $weak_down
xrise_enable rise_stack vdd rise_mid 0 sky130_fd_pr__nfet_01v8 $rise_enable
xrise_input rise_mid vdd 0 0 sky130_fd_pr__nfet_01v8 $rise_input
xrise_keeper rise_keeper 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt $rise_keeper
xfall_enable fall_stack 0 fall_mid vdd sky130_fd_pr__pfet_01v8 $fall_enable
xfall_input fall_mid 0 vdd vdd sky130_fd_pr__pfet_01v8 $fall_input
xfall_keeper fall_keeper vdd 0 0 sky130_fd_pr__nfet_01v8 $fall_keeper

* a 0.42/0.15 nfet, read by run.py to confirm that sizes are taken in micrometres
xscale scale vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.control
set num_threads=1
op
print i(vpull_up) i(vweak_up) i(vpull_down) i(vweak_down) i(vrise_stack) i(vrise_keeper) i(vfall_stack) i(vfall_keeper) i(vscale)
.endc
.end
