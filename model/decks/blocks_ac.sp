model fit: small-signal block benches of dit_twogain_lna
.include $header
.include $netlist
.include $coil
.include $values
.include $blocks

vdd vdd 0 {vdd}

* Stage 1 in high gain and in low gain, enables driven at the rails
vsource_hg source_hg 0 dc 0 ac 1
xstage1_hg source_hg tank_hg out1_hg vdd 0 vdd vdd stage1_block
itank_hg 0 tank_hg dc 0 ac 0
vsource_lg source_lg 0 dc 0 ac 1
xstage1_lg source_lg tank_lg out1_lg 0 vdd 0 vdd stage1_block
itank_lg 0 tank_lg dc 0 ac 0

* Stage 2 in high gain, driven at its input
vin_stage2 in_stage2 0 dc {vdd} ac 1
xstage2 in_stage2 out_stage2 vdd 0 vdd vdd stage2_block
iout_stage2 0 out_stage2 dc 0 ac 0

* Attenuator path in low gain, stage 2 off
vin_bypass in_bypass 0 dc {vdd} ac 1
xbypass in_bypass out_bypass 0 vdd 0 vdd stage2_block
iout_bypass 0 out_bypass dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
echo "model fit: operating point of the block benches"
op
wrdata block_bias.txt i(v.xstage1_hg.vsense_le) i(v.xstage2.vsense_vdd)

* Drive the inputs
echo "model fit: forward transfer, 2.24 to 2.64 GHz"
ac lin 21 2.24g 2.64g
wrdata block_forward.txt v(tank_hg) v(xstage1_hg.rfin_core) i(v.xstage1_hg.vsense_lb) i(v.xstage1_hg.vsense_core) v(tank_lg) v(xstage1_lg.rfin_core) i(v.xstage1_lg.vsense_lb) v(out_stage2) v(out_bypass)

* Inject into the tanks and the outputs with the inputs quiet
echo "model fit: tank and output impedance"
alter @vsource_hg[acmag] = 0
alter @vsource_lg[acmag] = 0
alter @vin_stage2[acmag] = 0
alter @vin_bypass[acmag] = 0
alter @itank_hg[acmag] = 1
alter @itank_lg[acmag] = 1
alter @iout_stage2[acmag] = 1
alter @iout_bypass[acmag] = 1
ac lin 21 2.24g 2.64g
wrdata block_impedance.txt v(tank_hg) v(tank_lg) v(out_stage2) v(out_bypass)
.endc
.end
