strong: 2.44 GHz tone held from one state's operating point, abs(Vce) of every npn13G2
.include ../design/lna.spice

* Cases, each with its level in dBm:
*   1  high gain, then the change to low gain (S2_EN falls on the edge on which BYP_EN rises)
*   2  low gain, also the state that a reset holds
*   3  both enables high, then BYP_EN falls at the end of the change to high gain
*   4  low gain, then S2_EN rises at the start of the change to high gain, with stage 2's
*      bias part way up when the tone stops
*   5  high gain, a blocker arriving before the controller reacts
*   6  as 5, held for the controller's reaction time with margin (run outside CI)
.param case={state} tone_dbm={level}
.param has_change={case == 1 || case == 3 || case == 4 ? 1 : 0}

* Timing: the tone ramps in from t_on, each state is held under the tone for hold, and the
* bias is watched for watch after the stop. Under -5 dBm in low gain at fast, the bias nodes
* that carry the shift of Q2's voltage (VCAS1, the stage-1 mid node and the tank) settle to 2 %
* of it within 17 ns, so each state is held three and a half times that.
.param t_on=1n t_ramp=4n hold_state=60n hold_reaction=400n watch=150n
.param hold={case == 6 ? hold_reaction : hold_state}
.param t_change={t_on + t_ramp + hold}
.param t_stop_wanted={t_change + has_change*hold}
.param freq=2.44g
.param t_stop={t_on + ceil((t_stop_wanted - t_on)*freq)/freq}
.param t_end={t_stop + watch}

* Supplies, reference and enables, through 1.2 V buffers as from the controller
vdd vdd 0 {vdd}
vddd vddd 0 {vdd_dig}
iref iref 0 dc 50u
.param s2_before={case == 2 || case == 4 ? 0 : vdd_dig}
.param s2_after={case >= 3 ? vdd_dig : 0}
.param byp_before={case == 1 || case >= 5 ? 0 : vdd_dig}
.param byp_after={case == 3 || case >= 5 ? 0 : vdd_dig}
vs2 s2_core 0 pwl(0 {s2_before} {t_change} {s2_before} {t_change+0.1n} {s2_after})
vbyp byp_core 0 pwl(0 {byp_before} {t_change} {byp_before} {t_change+0.1n} {byp_after})
xbuf_s2 s2_en s2_core vddd 0 sg13g2_buf_1
xbuf_byp byp_en byp_core vddd 0 sg13g2_buf_1

* Tone ramped in over 4 ns and stopped at once on a whole cycle. The marker source sets
* breakpoints at the ramp and the stop, which the behavioural source cannot.
.param emf={2*sqrt(2*50*1e-3*pwr(10, tone_dbm/10))}
brf src 0 v={emf}*min(max((time - t_on)/t_ramp, 0), 1)*(time < t_stop ? 1 : 0)*sin(2*pi*freq*(time - t_on))
vmark mark 0 pwl(0 0 {t_on} 0 {t_on+t_ramp} 1 {t_stop} 1 {t_stop+1p} 0 {t_end} -1)
rmark mark 0 1meg
vchange change 0 pwl(0 0 {t_change} 0 {t_change+1p} 1)
rchange change 0 1meg
rsrc src rfin 50
rpad rfin pad 2
cpad pad 0 80f
xlna rfin rfout vdd 0 vddd iref s2_en byp_en lna
rload rfout 0 50

* The step is left to the truncation error, about 40 to 170 points a cycle under the tone.
* KLU would solve the same steps 17 % faster, but with it the operating point fails at slow.
.tran 50p {t_end}

.control
save v(rfin) v(vdd) v(mark) v(change) v(s2_en) v(byp_en) i(vdd) v(xlna.rfin_core) v(xlna.vdd_core) v(xlna.vss_core) v(xlna.e1) v(xlna.tank1) v(xlna.xcore.vb1) v(xlna.xcore.vb2) v(xlna.xcore.vcas1) v(xlna.xcore.vcas2) v(xlna.xcore.xbias.coll1) v(xlna.xcore.xbias.coll2) v(xlna.xcore.xbias.div1a) v(xlna.xcore.xbias.div1b) v(xlna.xcore.xbias.div2a) v(xlna.xcore.xbias.div2b) v(xlna.xcore.xbias.emit2) v(xlna.xcore.xbias.feed1) v(xlna.xcore.xbias.feed2) v(xlna.xcore.xbias.help1) v(xlna.xcore.xbias.help2) v(xlna.xcore.xbias.sup1) v(xlna.xcore.xbias.sup2) v(xlna.xcore.xesd.down_mid) v(xlna.xcore.xesd.up_mid) v(xlna.xcore.xs1.base) v(xlna.xcore.xs1.mid) v(xlna.xcore.xs2.collector) v(xlna.xcore.xs2.emitter) v(xlna.xcore.xs2.mid)
run

* Check that the run reached its end, where the marker reaches -1
let mark_end = v(mark)[length(time)-1]
if mark_end > -0.999
  echo "strong: transient stopped early"
  quit 1
end
meas tran t_stop_at when v(mark)=0.5 fall=1

* Fail the run if it did not start from the operating point: before the tone the supply
* current and stage 1's mid node must stand still, which a failed operating point, taken
* silently as a transient start, would not give
meas tran idd_start find i(vdd) at=0
meas tran idd_on find i(vdd) at=1n
meas tran mid_start find v(xlna.xcore.xs1.mid) at=0
meas tran mid_on find v(xlna.xcore.xs1.mid) at=1n
let idd_step = abs(idd_on - idd_start)/abs(idd_start)
let mid_step = abs(mid_on - mid_start)
if idd_step > 1e-3 or mid_step > 1e-3
  echo "strong: the run did not start from the operating point"
  quit 1
end
print idd_step mid_step

* Collector-emitter voltage of every npn13G2
.include vce.inc

* Points a cycle under the tone, from the ramp's end to the stop
meas tran t_full when v(mark)=0.99 rise=1
let under_tone = time ge t_full and time lt t_stop_at
let points_per_cycle = mean(under_tone)*length(time)/((t_stop_at - t_full)*2.44e9)
print points_per_cycle

* Supply current held under the tone, over the last 20 ns before the change and the stop
meas tran t_change_at when v(change)=0.5 rise=1
let t_before = t_change_at - 20e-9
let t_late = t_stop_at - 20e-9
let t_early = t_stop_at - 40e-9
meas tran i_before avg i(vdd) from=$&t_before to=$&t_change_at
meas tran i_held avg i(vdd) from=$&t_late to=$&t_stop_at
let i_before_ma = -1e3*i_before
let i_held_ma = -1e3*i_held
print i_before_ma i_held_ma

* Drift of the stage-1 mid node over the last 40 ns before the stop, in mV, which shows
* that the hold outlasted the bias settling
meas tran mid_late avg v(xlna.xcore.xs1.mid) from=$&t_late to=$&t_stop_at
meas tran mid_early avg v(xlna.xcore.xs1.mid) from=$&t_early to=$&t_late
let mid_drift_mv = 1e3*(mid_late - mid_early)
print mid_drift_mv
.endc
.end
