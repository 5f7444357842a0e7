model fit: stage-2 bench in high gain, one-tone staircase
.include $header
.include $netlist
.include $coil
.include $values
.include $blocks

vdd vdd 0 {vdd}

* Tank voltage, one level after another at 2.44 GHz
bdrive in_stage2 0 v = {vdd} + $envelope * sin(2*pi*2.44e9*time)
xstage2 in_stage2 out_stage2 vdd 0 vdd vdd stage2_block

.control
set wr_singlescale
set wr_vecnames
save v(in_stage2) v(out_stage2)
echo "model fit: stage-2 one-tone staircase, $levels"
stop after $points
tran $step $stop 0 $step
wrdata stage2_tran.txt v(in_stage2) v(out_stage2)
.endc
.end
