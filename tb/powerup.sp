powerup: supply ramp, late reference and mode changes, gain controller in the loop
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
* The clock is a sine, squared by the input bridge, because a pulse's corners set two
* breakpoints an edge. Its rising edges fall 15.6 ns into each cycle, clear of the reset release.
vclk clk 0 sin({vdd_dig/2} {vdd_dig/2} 16meg 0 0 -90)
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

rsrc 0 rfin 50
rpad rfin pad 2
cpad pad 0 80f
xlna rfin rfout vdd 0 vddd iref s2_en byp_en lna
rload rfout 0 50

.control
* Keep only the nets of the Vce list
save v(rfin) v(vdd) v(xlna.rfin_core) v(xlna.vdd_core) v(xlna.vss_core) v(xlna.e1) v(xlna.tank1) v(xlna.xcore.vb1) v(xlna.xcore.vb2) v(xlna.xcore.vcas1) v(xlna.xcore.vcas2) v(xlna.xcore.xbias.coll1) v(xlna.xcore.xbias.coll2) v(xlna.xcore.xbias.div1a) v(xlna.xcore.xbias.div1b) v(xlna.xcore.xbias.div2a) v(xlna.xcore.xbias.div2b) v(xlna.xcore.xbias.emit2) v(xlna.xcore.xbias.feed1) v(xlna.xcore.xbias.feed2) v(xlna.xcore.xbias.help1) v(xlna.xcore.xbias.help2) v(xlna.xcore.xbias.sup1) v(xlna.xcore.xbias.sup2) v(xlna.xcore.xesd.down_mid) v(xlna.xcore.xesd.up_mid) v(xlna.xcore.xs1.base) v(xlna.xcore.xs1.mid) v(xlna.xcore.xs2.collector) v(s2_en) v(byp_en) v(ready) v(rst_n) v(gain) v(vddd) v(xlna.xcore.xs2.emitter) v(xlna.xcore.xs2.mid) i(vdd)
tran 2p 54u 0 20n

* Check that the run reached its end
let tend = time[length(time)-1]
if tend < 53.9u
  echo "powerup: transient stopped early"
  quit 1
end

* Collector-emitter voltage of every npn13G2
.include vce.inc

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

* Supply current of each mode, settled: high gain before the change, low gain before the return
meas tran i_hg avg i(vdd) from=39u to=39.9u
meas tran i_lg avg i(vdd) from=47u to=47.9u
let i_hg_ma = -1e3*i_hg
let i_lg_ma = -1e3*i_lg
print i_hg_ma i_lg_ma

* Controller timing at the amplifier's pins
let byp_fall_after_reset_us = (t_byp_fall1 - t_reset_rise)*1e6
let s2_fall_after_gain_us = (t_s2_fall - t_gain_fall)*1e6
let byp_fall_after_gain_us = (t_byp_fall2 - t_gain_rise)*1e6
let ready_after_gain_us = (t_ready_last - t_gain_rise)*1e6
print byp_fall_after_reset_us s2_fall_after_gain_us byp_fall_after_gain_us ready_after_gain_us
.endc
.end
