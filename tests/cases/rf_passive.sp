resistive two-ports through the rf bench's analyses
.temp 27

* S-parameter ports: series 50 ohm, series 150 ohm, shunt 25 ohm
v1 a1 0 dc 0 ac 1 portnum 1 z0 50
v2 b1 0 dc 0 ac 0 portnum 2 z0 50
rhg a1 b1 50
v3 a2 0 dc 0 ac 0 portnum 3 z0 50
v4 b2 0 dc 0 ac 0 portnum 4 z0 50
rlg a2 b2 150
v5 a3 0 dc 0 ac 0 portnum 5 z0 50
v6 b3 0 dc 0 ac 0 portnum 6 z0 50
rboth1 a3 b3 1m
rboth2 b3 0 25

* noise copies with noiseless 50 ohm source and load
vsrc_hg emf_hg 0 dc 0 ac 1
rsrc_hg emf_hg in_hg 50 noisy=0
rser_hg in_hg out_hg 50
rload_hg out_hg 0 50 noisy=0
vsrc_lg emf_lg 0 dc 0 ac 1
rsrc_lg emf_lg in_lg 50 noisy=0
rser_lg in_lg out_lg 150
rload_lg out_lg 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
sp dec 40 94.6302518Meg 20G
wrdata sp_hg_wide.txt S_1_1 S_2_1 S_1_2 S_2_2
wrdata sp_lg_wide.txt S_3_3 S_4_3 S_3_4 S_4_4
wrdata sp_both_wide.txt S_5_5 S_6_5 S_5_6 S_6_6
sp lin 168 2.4G 2.4835G
wrdata sp_hg_band.txt S_1_1 S_2_1 S_1_2 S_2_2
wrdata sp_lg_band.txt S_3_3 S_4_3 S_3_4 S_4_4
wrdata sp_both_band.txt S_5_5 S_6_5 S_5_6 S_6_6

* the spectrum is the current plot right after noise
noise v(out_hg) vsrc_hg lin 1 2.44G 2.44G
wrdata noise_hg.txt onoise_spectrum
noise v(out_lg) vsrc_lg lin 1 2.44G 2.44G
wrdata noise_lg.txt onoise_spectrum
ac lin 1 2.44G 2.44G
wrdata gain_hg.txt v(out_hg)
wrdata gain_lg.txt v(out_lg)
.endc
.end
