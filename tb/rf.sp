rf: S-parameters and noise of dit_twogain_lna in both gain modes
.include ../design/lna.spice

* Supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd_dig}

* Enables: each copy has its own 1.2 V inverters, as the controller's outputs
xinv_hg_s2 s2_hg 0 vddd 0 sg13g2_inv_1
xinv_hg_byp byp_hg vddd vddd 0 sg13g2_inv_1
xinv_lg_s2 s2_lg vddd vddd 0 sg13g2_inv_1
xinv_lg_byp byp_lg 0 vddd 0 sg13g2_inv_1
xinv_both_s2 s2_both 0 vddd 0 sg13g2_inv_1
xinv_both_byp byp_both 0 vddd 0 sg13g2_inv_1
xinv_hgn_s2 s2_hgn 0 vddd 0 sg13g2_inv_1
xinv_hgn_byp byp_hgn vddd vddd 0 sg13g2_inv_1
xinv_lgn_s2 s2_lgn vddd vddd 0 sg13g2_inv_1
xinv_lgn_byp byp_lgn 0 vddd 0 sg13g2_inv_1

* High gain, S-parameters (ports 1 and 2)
vport1 in_hg 0 dc 0 ac 1 portnum=1 z0=50
xhg in_hg out_hg vdd 0 vddd iref_hg s2_hg byp_hg lna
rpad_hg in_hg pad_hg 2
cpad_hg pad_hg 0 80f
iref_hg iref_hg 0 dc 50u
vport2 out_hg 0 dc 0 ac 0 portnum=2 z0=50

* Low gain, S-parameters (ports 3 and 4)
vport3 in_lg 0 dc 0 ac 1 portnum=3 z0=50
xlg in_lg out_lg vdd 0 vddd iref_lg s2_lg byp_lg lna
rpad_lg in_lg pad_lg 2
cpad_lg pad_lg 0 80f
iref_lg iref_lg 0 dc 50u
vport4 out_lg 0 dc 0 ac 0 portnum=4 z0=50

* Both enables high, S-parameters (ports 5 and 6)
vport5 in_both 0 dc 0 ac 1 portnum=5 z0=50
xboth in_both out_both vdd 0 vddd iref_both s2_both byp_both lna
rpad_both in_both pad_both 2
cpad_both pad_both 0 80f
iref_both iref_both 0 dc 50u
vport6 out_both 0 dc 0 ac 0 portnum=6 z0=50

* High gain, noise: noiseless 50 ohm source and load, NF referred to 290 K afterwards
vsrc_hg src_hg 0 dc 0 ac 1
rsrc_hg src_hg in_hgn 50 noisy=0
xhgn in_hgn out_hgn vdd 0 vddd iref_hgn s2_hgn byp_hgn lna
rpad_hgn in_hgn pad_hgn 2
cpad_hgn pad_hgn 0 80f
iref_hgn iref_hgn 0 dc 50u
rload_hg out_hgn 0 50 noisy=0

* Low gain, noise
vsrc_lg src_lg 0 dc 0 ac 1
rsrc_lg src_lg in_lgn 50 noisy=0
xlgn in_lgn out_lgn vdd 0 vddd iref_lgn s2_lgn byp_lgn lna
rpad_lgn in_lgn pad_lgn 2
cpad_lgn pad_lgn 0 80f
iref_lgn iref_lgn 0 dc 50u
rload_lg out_lgn 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames

* Record the stage currents
* Parallel npn13G2 are renumbered in an extracted leaf, so Q1 and Q3 are found by their nets
* in the run's netlist. A missing file or variable is an ngspice error and voids the run.
shell python3 $ROOT/tb/find_devices.py cells.spice lna_stage1 xhg.xcore.xs1 mid base E ic ic1_sum --count 8 --out q1.ngs
shell python3 $ROOT/tb/find_devices.py cells.spice lna_stage2 xhg.xcore.xs2 mid base emitter ic ic3_sum --count 6 --out q3.ngs
source q1.ngs
source q3.ngs
op
let ic1_ma = ($ic1_sum) * 1000
let ic3_ma = ($ic3_sum) * 1000
print ic1_ma ic3_ma

* Sweep 0.1 to 20 GHz for K and mu
* A decade sweep stops on its last grid point, so it starts at 20 GHz / 10^(93/40)
* to land exactly on 20 GHz; the one point below 0.1 GHz is not judged.
sp dec 40 94.6302518Meg 20G
wrdata sp_hg_wide.txt S_1_1 S_2_1 S_1_2 S_2_2
wrdata sp_lg_wide.txt S_3_3 S_4_3 S_3_4 S_4_4
wrdata sp_both_wide.txt S_5_5 S_6_5 S_5_6 S_6_6

* Sweep the band in 0.5 MHz steps
sp lin 168 2.4G 2.4835G
wrdata sp_hg_band.txt S_1_1 S_2_1 S_1_2 S_2_2
wrdata sp_lg_band.txt S_3_3 S_4_3 S_3_4 S_4_4
wrdata sp_both_band.txt S_5_5 S_6_5 S_5_6 S_6_6

* Output noise and gain from the source EMF at 2.44 GHz
* The gain's magnitude is the ratio of output to input-referred noise, which spares an ac run
* and its operating point; NF needs only the magnitude.
noise v(out_hgn) vsrc_hg lin 1 2.44G 2.44G
wrdata noise_hg.txt onoise_spectrum
let gain_hg = onoise_spectrum/inoise_spectrum + j(0)
wrdata gain_hg.txt gain_hg
noise v(out_lgn) vsrc_lg lin 1 2.44G 2.44G
wrdata noise_lg.txt onoise_spectrum
let gain_lg = onoise_spectrum/inoise_spectrum + j(0)
wrdata gain_lg.txt gain_lg
.endc
.end
