model bench: dit_twogain_lna model, S21 and one-tone sweeps
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
$model_card

* Mode controls
vmode_hg mode_hg 0 dc 1
vmode_lg mode_lg 0 dc 0

$instances

.control
pre_osdi $osdi
set wr_singlescale
set wr_vecnames
echo "model bench: model S21 at 2.44 GHz"
ac lin 1 2.44g 2.44g
wrdata model_ac.txt v(out_ac_hg) v(out_ac_lg)
echo "model bench: model one-tone sweeps, $levels"
stop after $points
tran $step $stop 0 $step
wrdata model_onetone.txt $vectors
.endc
.end
