mode: output dip of one gain change, gain controller in the loop
.include ../design/lna.spice

* Integrate with trap at reltol 1e-3. At 1e-4 a run takes an hour a corner and stopped
* with "timestep too small" in the stage-2 helper when S2_EN rose under the tone.
.option method=trap reltol=1e-3

* Supplies and reference already up
vdd vdd 0 {vdd}
vddd vddd 0 {vdd_dig}
iref iref 0 dc 50u

* Scenario 1 goes from HG to LG, 2 from LG to HG, 3 takes a 250 ns reset in LG, which
* holds LG. Reset leaves the controller in LG, so scenario 1 reaches HG only on the 51st
* clock edge after the release (3.64 us), and its change is placed at 4.4 us to start the
* tone on a settled HG.
.param scenario=1
.param t_release=0.5u
.param t_change={scenario == 1 ? 4.4u : 2.0u}
.param t_tone={t_change - 0.6u}
.param t_end={scenario == 3 ? 4.0u : 5.9u}
.param gain_start={scenario == 1 ? vdd_dig : 0}
.param gain_end={scenario == 2 ? vdd_dig : 0}
.param reset_low={scenario == 3 ? 0 : vdd_dig}

* Controller inputs. The 16 MHz clock is a sine, whose smooth edges set no breakpoints
* under the tone; the input bridge squares it at half the logic supply.
vclk clk 0 sin({vdd_dig/2} {vdd_dig/2} 16meg 0 0 -90)
vrst rst_n 0 pwl(0 0 {t_release} 0 {t_release+1n} {vdd_dig} {t_change} {vdd_dig} {t_change+1n} {reset_low}
+ {t_change+250n} {reset_low} {t_change+251n} {vdd_dig})
vgain gain 0 pwl(0 {gain_start} {t_change} {gain_start} {t_change+1n} {gain_end})

* Gain controller in Icarus, one input threshold (see the powerup bench)
.model ctrl_in adc_bridge(in_low={vdd_dig/2} in_high={vdd_dig/2} rise_delay=10p fall_delay=10p)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd_dig} out_undef={vdd_dig/2} t_rise=0.1n t_fall=0.1n)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lna_gain_ctrl.vvp"]
abridge_in [clk rst_n gain] [clk_d rst_n_d gain_d] ctrl_in
actrl [clk_d rst_n_d gain_d] [s2_en_d byp_en_d ready_d] ctrl
abridge_out [s2_en_d byp_en_d ready_d] [s2_core byp_core ready] ctrl_out
xbuf_s2 s2_en s2_core vddd 0 sg13g2_buf_1
xbuf_byp byp_en byp_core vddd 0 sg13g2_buf_1
rready ready 0 1meg

* Small-signal tone at 2.44 GHz, -40 dBm available, from t_tone to t_end. The second
* sine cancels the first after a whole number of cycles.
.param freq=2.44g emf={2*sqrt(2*50*1e-7)}
.param cycles={floor((t_end - t_tone)*freq)}
vrf1 src n1 sin(0 {emf} {freq} {t_tone})
vrf2 n1 0 sin(0 {-emf} {freq} {t_tone + cycles/freq})
rsrc src rfin 50

* Markers of the change and of the tone, for the measures (not part of the circuit)
vmark_change mark_change 0 pwl(0 0 {t_change} 0 {t_change+1n} 1)
vmark_tone mark_tone 0 pwl(0 0 {t_tone} 0 {t_tone+1n} 1 {t_end} 1 {t_end+1n} 0)
rmark_change mark_change 0 1meg
rmark_tone mark_tone 0 1meg
rpad rfin pad 2
cpad pad 0 80f
xlna rfin rfout vdd 0 vddd iref s2_en byp_en lna
rload rfout 0 50

.control
save v(rfout) v(mark_change) v(mark_tone)
tran 5p 6u 0 1n

* Check that the run reached its end
let tend = time[length(time)-1]
if tend < 5.99u
  echo "mode: transient stopped early"
  quit 1
end

* Times of the change and of the tone
meas tran t_change when v(mark_change)=0.5 rise=1
meas tran t_tone_start when v(mark_tone)=0.5 rise=1
meas tran t_tone_end when v(mark_tone)=0.5 fall=1
echo "$&t_change $&t_tone_start $&t_tone_end" > mode_events.txt

* Output under the tone, for the envelope in the post script
set wr_singlescale
set wr_vecnames
wrdata mode_wave.txt v(rfout)
.endc
.end
