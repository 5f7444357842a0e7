twotone: two-tone intermodulation of dit_twogain_lna in both gain modes
.include ../design/lna.spice

* Supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd_dig}

* Enables through 1.2 V inverters, as the controller drives them
xinv_hg_s2 s2_hg 0 vddd 0 sg13g2_inv_1
xinv_hg_byp byp_hg vddd vddd 0 sg13g2_inv_1
xinv_lg_s2 s2_lg vddd vddd 0 sg13g2_inv_1
xinv_lg_byp byp_lg 0 vddd 0 sg13g2_inv_1

* Two tones at 2.440 and 2.450 GHz. Each mode steps up by 5 dB at 110 ns, and
* model/twotone.py measures 10 to 110 ns and 115 to 215 ns.
* The tone EMF amplitudes give -45 and -40 dBm (HG) and -30 and -25 dBm (LG) available
* from 50 ohm, per tone. They are written as numbers because the B-source pwl() takes
* literal points only, and each ends on a flat segment because pwl() extrapolates its
* last slope.
btone_hg source_hg 0 v = pwl(time, 0, 3.5565588e-3, 1.1e-7, 3.5565588e-3, 1.105e-7, 6.3245553e-3, 1e-6, 6.3245553e-3)
+ * (sin(2*pi*2.44e9*time) + sin(2*pi*2.45e9*time))
btone_lg source_lg 0 v = pwl(time, 0, 2.0e-2, 1.1e-7, 2.0e-2, 1.105e-7, 3.5565588e-2, 1e-6, 3.5565588e-2)
+ * (sin(2*pi*2.44e9*time) + sin(2*pi*2.45e9*time))

* High gain, 50 ohm source and load, pad model
rsource_hg source_hg in_hg 50
xhg in_hg out_hg vdd 0 vddd iref_hg s2_hg byp_hg lna
rpad_hg in_hg pad_hg 2
cpad_hg pad_hg 0 80f
iref_hg iref_hg 0 dc 50u
rload_hg out_hg 0 50

* Low gain
rsource_lg source_lg in_lg 50
xlg in_lg out_lg vdd 0 vddd iref_lg s2_lg byp_lg lna
rpad_lg in_lg pad_lg 2
cpad_lg pad_lg 0 80f
iref_lg iref_lg 0 dc 50u
rload_lg out_lg 0 50

.control
set wr_singlescale
set wr_vecnames
save v(source_hg) v(out_hg) v(source_lg) v(out_lg)
echo "twotone: transient to 215 ns, both modes"
* Step at 5 ps (82 points a cycle), because at 15 ps the IM3 slopes read 1.40 and 4.23, not 3
tran 5p 215.2n 0 5p
wrdata twotone.txt v(source_hg) v(out_hg) v(source_lg) v(out_lg)
.endc
.end
