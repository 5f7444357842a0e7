model bench: dit_twogain_lna on transistors, S21 at 2.44 GHz
.include $header
.include $netlist
.include $stdcells
.include $lna

* Supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd_dig}

* Enables through 1.2 V inverters, as the controller drives them
xinv_hg_s2 s2_hg 0 vddd 0 sg13g2_inv_1
xinv_hg_byp byp_hg vddd vddd 0 sg13g2_inv_1
xinv_lg_s2 s2_lg vddd vddd 0 sg13g2_inv_1
xinv_lg_byp byp_lg 0 vddd 0 sg13g2_inv_1

* High gain, 50 ohm source and load, pad model
vsource_hg source_hg 0 dc 0 ac 1
rsource_hg source_hg in_hg 50
xhg in_hg out_hg vdd 0 vddd iref_hg s2_hg byp_hg lna
rpad_hg in_hg pad_hg 2
cpad_hg pad_hg 0 80f
iref_hg iref_hg 0 dc 50u
rload_hg out_hg 0 50

* Low gain
vsource_lg source_lg 0 dc 0 ac 1
rsource_lg source_lg in_lg 50
xlg in_lg out_lg vdd 0 vddd iref_lg s2_lg byp_lg lna
rpad_lg in_lg pad_lg 2
cpad_lg pad_lg 0 80f
iref_lg iref_lg 0 dc 50u
rload_lg out_lg 0 50

.control
set wr_singlescale
set wr_vecnames
echo "model bench: transistor amplifier, .ac at 2.44 GHz"
ac lin 1 2.44g 2.44g
wrdata amplifier_ac.txt v(out_hg) v(out_lg)
.endc
.end
