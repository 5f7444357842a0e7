model bench: dit_twogain_lna model, two-tone runs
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
echo "model bench: model two-tone runs, $levels"
stop after $points
tran $step $stop 0 $step
wrdata model_twotone.txt $vectors
.endc
.end
