powerup: supply ramp, late reference, gain controller in the loop, largest input of each mode
.include ../design/lna.spice

* Integrate with damped trap here. With gear, the run stalls in Q1's self-heating at
* the mode switch at 105 C, and with plain trap (xmu=0.5) it stalls in the stage-2
* helper QHELP2 as IREF comes up at fast.
.option method=trap xmu=0.4

* Supply ramps in 10 us, VDDD with it
.param t_ramp=10u t_iref=30u
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vddd vddd 0 pwl(0 0 {t_ramp} {vdd_dig})

* Reference arrives 20 us after the supply is up
iref iref 0 pwl(0 0 {t_iref} 0 {t_iref+1u} 50u)

* Controller inputs: 16 MHz clock, reset released 1 us after the reference is up,
* high gain from the start, low gain from 42 us to 48 us
.param t_reset=32u t_to_lg=42u t_to_hg=48u
vclk clk 0 pulse(0 {vdd_dig} 0 1n 1n 30.25n 62.5n)
vrst rst_n 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {vdd_dig})
vgain gain 0 pwl(0 {vdd_dig} {t_to_lg} {vdd_dig} {t_to_lg+1n} 0 {t_to_hg} 0 {t_to_hg+1n} {vdd_dig})

* Gain controller in Icarus. The input bridge has one threshold, because a
* clock that passes through X gives Verilog two rising edges.
.model ctrl_in adc_bridge(in_low={vdd_dig/2} in_high={vdd_dig/2} rise_delay=10p fall_delay=10p)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd_dig} out_undef={vdd_dig/2} t_rise=0.1n t_fall=0.1n)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lna_gain_ctrl.vvp"]
abridge_in [clk rst_n gain] [clk_d rst_n_d gain_d] ctrl_in
actrl [clk_d rst_n_d gain_d] [s2_en_d byp_en_d ready_d] ctrl
abridge_out [s2_en_d byp_en_d ready_d] [s2_core byp_core ready] ctrl_out

* Controller outputs reach the amplifier through 1.2 V buffers on VDDD
xbuf_s2 s2_en s2_core vddd 0 sg13g2_buf_1
xbuf_byp byp_en byp_core vddd 0 sg13g2_buf_1
rready ready 0 1meg

* Largest input of each mode at 2.44 GHz: -20 dBm in high gain, -5 dBm in low gain.
* Each burst steps up and back down in levels of 61 cycles (25 ns), through -30, -20 and
* -30 dBm in high gain and -15, -10, -5, -10 and -15 dBm in low gain. A full-level start
* stalls the integrator, and a full-level stop leaves stage 1 starved while the rectified
* base bias recovers. Each sine starts on a whole cycle, so the last ones cancel the burst
* exactly.
.param freq=2.44g level=61/freq t_hg=40u t_lg=46u
.param emf_hg1={2*sqrt(2*50*1e-6)} emf_hg2={2*sqrt(2*50*1e-5)}
.param emf_lg1={2*sqrt(2*50*3.162e-5)} emf_lg2={2*sqrt(2*50*1e-4)} emf_lg3={2*sqrt(2*50*3.162e-4)}
vrf_hg1 src n1 sin(0 {emf_hg1} {freq} {t_hg})
vrf_hg2 n1 n2 sin(0 {emf_hg2-emf_hg1} {freq} {t_hg+level})
vrf_hg3 n2 n3 sin(0 {emf_hg1-emf_hg2} {freq} {t_hg+2*level})
vrf_hg4 n3 n4 sin(0 {-emf_hg1} {freq} {t_hg+3*level})
vrf_lg1 n4 n5 sin(0 {emf_lg1} {freq} {t_lg})
vrf_lg2 n5 n6 sin(0 {emf_lg2-emf_lg1} {freq} {t_lg+level})
vrf_lg3 n6 n7 sin(0 {emf_lg3-emf_lg2} {freq} {t_lg+2*level})
vrf_lg4 n7 n8 sin(0 {emf_lg2-emf_lg3} {freq} {t_lg+3*level})
vrf_lg5 n8 n9 sin(0 {emf_lg1-emf_lg2} {freq} {t_lg+4*level})
vrf_lg6 n9 0 sin(0 {-emf_lg1} {freq} {t_lg+5*level})
rsrc src rfin 50
rpad rfin pad 2
cpad pad 0 80f
xlna rfin rfout vdd 0 vddd iref s2_en byp_en lna
rload rfout 0 50

.control
* Keep only the nets of the Vce list
save v(rfin) v(rfout) v(vdd) v(xlna.rfin_core) v(xlna.vdd_core) v(xlna.vss_core) v(xlna.e1) v(xlna.tank1) v(xlna.xcore.vb1) v(xlna.xcore.vb2) v(xlna.xcore.xbias.coll1) v(xlna.xcore.xbias.coll2) v(xlna.xcore.xbias.div1a) v(xlna.xcore.xbias.div1b) v(xlna.xcore.xbias.div2a) v(xlna.xcore.xbias.div2b) v(xlna.xcore.xbias.emit2) v(xlna.xcore.xbias.feed1) v(xlna.xcore.xbias.feed2) v(xlna.xcore.xbias.help1) v(xlna.xcore.xbias.help2) v(xlna.xcore.xbias.sup1) v(xlna.xcore.xbias.sup2) v(xlna.xcore.xesd.down_mid) v(xlna.xcore.xesd.up_mid) v(xlna.xcore.xs1.base) v(xlna.xcore.xs1.mid) v(xlna.xcore.xs2.collector) v(s2_en) v(byp_en) v(ready) v(rst_n) v(gain) v(vddd) v(xlna.xcore.xs2.emitter) v(xlna.xcore.xs2.mid)
tran 2p 54u 0 2n

* Check that the run reached its end
let tend = time[length(time)-1]
if tend < 53.9u
  echo "powerup: transient stopped early"
  quit 1
end

* Collector-emitter voltage of every npn13G2, as collector net minus emitter net
let vce_q1 = abs(v(xlna.xcore.xs1.mid) - v(xlna.e1))
let vce_q2 = abs(v(xlna.tank1) - v(xlna.xcore.xs1.mid))
let vce_qd = abs(v(xlna.e1) - v(xlna.xcore.xs1.base))
let vce_q3 = abs(v(xlna.xcore.xs2.mid) - v(xlna.xcore.xs2.emitter))
let vce_q4 = abs(v(xlna.xcore.xs2.collector) - v(xlna.xcore.xs2.mid))
let vce_qup1 = abs(v(xlna.rfin_core) - v(xlna.xcore.xesd.up_mid))
let vce_qup2 = abs(v(xlna.xcore.xesd.up_mid) - v(xlna.vdd_core))
let vce_qdn1 = abs(v(xlna.xcore.xesd.down_mid) - v(xlna.rfin_core))
let vce_qdn2 = abs(v(xlna.vss_core) - v(xlna.xcore.xesd.down_mid))
let vce_qref1 = abs(v(xlna.xcore.xbias.coll1) - v(xlna.vss_core))
let vce_qhelp1 = abs(v(xlna.xcore.xbias.help1) - v(xlna.xcore.vb1))
let vce_qshift1 = abs(v(xlna.xcore.xbias.feed1) - v(xlna.xcore.xbias.coll1))
let vce_qdrop1 = abs(v(xlna.xcore.xbias.sup1) - v(xlna.xcore.xbias.help1))
let vce_qref2 = abs(v(xlna.xcore.xbias.coll2) - v(xlna.xcore.xbias.emit2))
let vce_qhelp2 = abs(v(xlna.xcore.xbias.help2) - v(xlna.xcore.vb2))
let vce_qshift2 = abs(v(xlna.xcore.xbias.feed2) - v(xlna.xcore.xbias.coll2))
let vce_qdrop2 = abs(v(xlna.xcore.xbias.sup2) - v(xlna.xcore.xbias.help2))
let vce_qcas1a = abs(v(xlna.xcore.xbias.div1a) - v(xlna.xcore.xbias.div1b))
let vce_qcas1b = abs(v(xlna.xcore.xbias.div1b) - v(xlna.vss_core))
let vce_qcas2a = abs(v(xlna.xcore.xbias.div2a) - v(xlna.xcore.xbias.div2b))
let vce_qcas2b = abs(v(xlna.xcore.xbias.div2b) - v(xlna.vss_core))
meas tran vce_q1_v max vce_q1
meas tran vce_q2_v max vce_q2
meas tran vce_qd_v max vce_qd
meas tran vce_q3_v max vce_q3
meas tran vce_q4_v max vce_q4
meas tran vce_qup1_v max vce_qup1
meas tran vce_qup2_v max vce_qup2
meas tran vce_qdn1_v max vce_qdn1
meas tran vce_qdn2_v max vce_qdn2
meas tran vce_qref1_v max vce_qref1
meas tran vce_qhelp1_v max vce_qhelp1
meas tran vce_qshift1_v max vce_qshift1
meas tran vce_qdrop1_v max vce_qdrop1
meas tran vce_qref2_v max vce_qref2
meas tran vce_qhelp2_v max vce_qhelp2
meas tran vce_qshift2_v max vce_qshift2
meas tran vce_qdrop2_v max vce_qdrop2
meas tran vce_qcas1a_v max vce_qcas1a
meas tran vce_qcas1b_v max vce_qcas1b
meas tran vce_qcas2a_v max vce_qcas2a
meas tran vce_qcas2b_v max vce_qcas2b

* Largest of them
let vce_max_v = vce_q1_v
let vce_max_v = max(vce_max_v, vce_q2_v)
let vce_max_v = max(vce_max_v, vce_qd_v)
let vce_max_v = max(vce_max_v, vce_q3_v)
let vce_max_v = max(vce_max_v, vce_q4_v)
let vce_max_v = max(vce_max_v, vce_qup1_v)
let vce_max_v = max(vce_max_v, vce_qup2_v)
let vce_max_v = max(vce_max_v, vce_qdn1_v)
let vce_max_v = max(vce_max_v, vce_qdn2_v)
let vce_max_v = max(vce_max_v, vce_qref1_v)
let vce_max_v = max(vce_max_v, vce_qhelp1_v)
let vce_max_v = max(vce_max_v, vce_qshift1_v)
let vce_max_v = max(vce_max_v, vce_qdrop1_v)
let vce_max_v = max(vce_max_v, vce_qref2_v)
let vce_max_v = max(vce_max_v, vce_qhelp2_v)
let vce_max_v = max(vce_max_v, vce_qshift2_v)
let vce_max_v = max(vce_max_v, vce_qdrop2_v)
let vce_max_v = max(vce_max_v, vce_qcas1a_v)
let vce_max_v = max(vce_max_v, vce_qcas1b_v)
let vce_max_v = max(vce_max_v, vce_qcas2a_v)
let vce_max_v = max(vce_max_v, vce_qcas2b_v)
print vce_max_v

* Settling of the stage-1 bias after the late reference, measured before the first burst and
* mode change, because a later dip of VB1 and its recovery would read as a late settling
meas tran vb1_final find v(xlna.xcore.vb1) at=39u
meas tran t_settle when v(xlna.xcore.vb1)='vb1_final*0.99' rise=last from=30u to=39u
let settle_us = (t_settle - 30e-6)*1e6
print settle_us

* Stage-2 current, as the drop on its emitter resistor, when BYP_EN falls, against its
* settled value in the same high-gain spell: after reset, and on the return from low gain
meas tran vddd_final find v(vddd) at=20u
let logic_half = vddd_final/2
meas tran t_reset_rise when v(rst_n)=logic_half rise=1
meas tran t_gain_fall when v(gain)=logic_half fall=1
meas tran t_gain_rise when v(gain)=logic_half rise=1
meas tran t_byp_fall1 when v(byp_en)=logic_half fall=1
meas tran t_byp_fall2 when v(byp_en)=logic_half fall=2
meas tran t_s2_fall when v(s2_en)=logic_half fall=1
meas tran t_ready_last when v(ready)=logic_half rise=last
meas tran ve_fall1 find v(xlna.xcore.xs2.emitter) at=t_byp_fall1
meas tran ve_fall2 find v(xlna.xcore.xs2.emitter) at=t_byp_fall2
meas tran ve_hg1 avg v(xlna.xcore.xs2.emitter) from=39u to=39.9u
meas tran ve_hg2 avg v(xlna.xcore.xs2.emitter) from=53u to=53.9u
let s2_at_byp_fall_pct = 100*min(ve_fall1/ve_hg1, ve_fall2/ve_hg2)
print s2_at_byp_fall_pct

* Controller timing at the amplifier's pins
let byp_fall_after_reset_us = (t_byp_fall1 - t_reset_rise)*1e6
let s2_fall_after_gain_us = (t_s2_fall - t_gain_fall)*1e6
let byp_fall_after_gain_us = (t_byp_fall2 - t_gain_rise)*1e6
let ready_after_gain_us = (t_ready_last - t_gain_rise)*1e6
print byp_fall_after_reset_us s2_fall_after_gain_us byp_fall_after_gain_us ready_after_gain_us
.endc
.end
