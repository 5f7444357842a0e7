model fit: stage-1 bench in low gain, one-tone staircase
.include $header
.include $netlist
.include $coil
.include $values
.include $blocks

vdd vdd 0 {vdd}

* Source EMF, one level after another at 2.44 GHz
bsource source 0 v = $envelope * sin(2*pi*2.44e9*time)
xstage1 source tank out 0 vdd 0 vdd stage1_block

.control
set wr_singlescale
set wr_vecnames
save v(source) v(tank) i(v.xstage1.vsense_lb)
echo "model fit: stage-1 one-tone staircase, $levels"
stop after $points
tran $step $stop 0 $step
wrdata stage1_tran.txt v(source) v(tank) i(v.xstage1.vsense_lb)
.endc
.end
