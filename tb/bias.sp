lna_bias check with stand-in cascodes

* Stand-in stages, sized as lna_stage1 and lna_stage2
.subckt bias_load VDD VSS VDDB IREF S2_ON
xbias IREF S2_ON vb1 vb2 vcas1 vcas2 VDDB VSS lna_bias

* Stage 1, Q1 of 8 x Nx = 10 and Q2 of 3 x Nx = 10
xq1a mid1 base1 e1 VSS npn13G2 Nx=10
xq1b mid1 base1 e1 VSS npn13G2 Nx=10
xq1c mid1 base1 e1 VSS npn13G2 Nx=10
xq1d mid1 base1 e1 VSS npn13G2 Nx=10
xq1e mid1 base1 e1 VSS npn13G2 Nx=10
xq1f mid1 base1 e1 VSS npn13G2 Nx=10
xq1g mid1 base1 e1 VSS npn13G2 Nx=10
xq1h mid1 base1 e1 VSS npn13G2 Nx=10
xrb1 vb1 base1 VSS rppd w=0.5e-6 l=14.3e-6 m=1 b=0
xq2a c2 vcas1 mid1 VSS npn13G2 Nx=10
xq2b c2 vcas1 mid1 VSS npn13G2 Nx=10
xq2c c2 vcas1 mid1 VSS npn13G2 Nx=10
xrbleed1 mid1 VSS VSS rhigh w=0.5e-6 l=30.3e-6 m=1 b=0
xrdrop1 VDD feed1 VSS rsil w=2e-6 l=34.77e-6 m=1 b=0
xcfeed1 feed1 VSS cap_cmim w=57.7e-6 l=57.7e-6 m=1
xccas1 vcas1 VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1

* Base caps charged through R_B1
xcdc1 base1 VSS cap_cmim w=22.8e-6 l=22.8e-6 m=1
xcex1 base1 e1 cap_cmim w=22.3e-6 l=22.3e-6 m=1

* DC resistance of Le (0.57 ohm) and L1 (6.1 ohm)
xrle e1 VSS VSS rsil w=30e-6 l=1.16e-6 m=1 b=0
xrl1 feed1 c2 VSS rsil w=5e-6 l=3.08e-6 m=1 b=0

* Stage 2, Q3 of 6 x Nx = 10 over 20 ohm and Q4 of 2 x Nx = 10
xq3a mid2 base2 e3 VSS npn13G2 Nx=10
xq3b mid2 base2 e3 VSS npn13G2 Nx=10
xq3c mid2 base2 e3 VSS npn13G2 Nx=10
xq3d mid2 base2 e3 VSS npn13G2 Nx=10
xq3e mid2 base2 e3 VSS npn13G2 Nx=10
xq3f mid2 base2 e3 VSS npn13G2 Nx=10
xrb2 vb2 base2 VSS rppd w=0.5e-6 l=14.3e-6 m=1 b=0
xre3 e3 VSS VSS rsil w=4e-6 l=10.17e-6 m=1 b=0
xq4a c4 vcas2 mid2 VSS npn13G2 Nx=10
xq4b c4 vcas2 mid2 VSS npn13G2 Nx=10
xrbleed2 mid2 VSS VSS rhigh w=0.5e-6 l=30.3e-6 m=1 b=0
xcmid2 mid2 VSS cap_cmim w=18.2e-6 l=18.2e-6 m=1
xrl2 VDD c4 VSS rsil w=2e-6 l=27.4e-6 m=1 b=0
xccas2 vcas2 VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1

* Coupling cap from the stage-1 tank
xcin2 base2 VDD cap_cmim w=25.8e-6 l=25.8e-6 m=1

* Vce probes, one for each npn13G2 group
bq1 vce_q1 0 v=abs(v(mid1)-v(e1))
bq2 vce_q2 0 v=abs(v(c2)-v(mid1))
bq3 vce_q3 0 v=abs(v(mid2)-v(e3))
bq4 vce_q4 0 v=abs(v(c4)-v(mid2))
bqref1 vce_qref1 0 v=abs(v(xbias.coll1))
bqhelp1 vce_qhelp1 0 v=abs(v(xbias.help1)-v(vb1))
bqshift1 vce_qshift1 0 v=abs(v(xbias.feed1)-v(xbias.coll1))
bqdrop1 vce_qdrop1 0 v=abs(v(xbias.sup1)-v(xbias.help1))
bqref2 vce_qref2 0 v=abs(v(xbias.coll2)-v(xbias.emit2))
bqhelp2 vce_qhelp2 0 v=abs(v(xbias.help2)-v(vb2))
bqshift2 vce_qshift2 0 v=abs(v(xbias.feed2)-v(xbias.coll2))
bqdrop2 vce_qdrop2 0 v=abs(v(xbias.sup2)-v(xbias.help2))
bqcas1a vce_qcas1a 0 v=abs(v(xbias.div1a)-v(xbias.div1b))
bqcas1b vce_qcas1b 0 v=abs(v(xbias.div1b))
bqcas2a vce_qcas2a 0 v=abs(v(xbias.div2a)-v(xbias.div2b))
bqcas2b vce_qcas2b 0 v=abs(v(xbias.div2b))
.ends bias_load

* Supplies, each lna_bias on its own source so that its current can be read
vdd vdd 0 pwl(0 0 1u {vdd})
vbias_hg vdd_hg 0 pwl(0 0 1u {vdd})
vbias_noref vdd_noref 0 pwl(0 0 1u {vdd})
vbias_lg vdd_lg 0 pwl(0 0 1u {vdd})

* HG: IREF on, stage 2 on
* IREF steps by 10 % at 20 us to show the helper loops settle.
xhg vdd 0 vdd_hg iref_hg s2_hg bias_load
iref_hg iref_hg 0 pwl(0 0 2u 0 2.05u 50u 20u 50u 20.05u 55u)
rs2_hg s2_hg vdd 1k

* IREF absent, stage 2 on
xnoref vdd 0 vdd_noref iref_noref s2_noref bias_load
rs2_noref s2_noref vdd 1k

* LG: IREF on, stage 2 off, then stage 2 on at 20 us to time its start
xlg vdd 0 vdd_lg iref_lg s2_lg bias_load
iref_lg iref_lg 0 pwl(0 0 2u 0 2.05u 50u)
vs2_lg s2_drive 0 pwl(0 0 20u 0 20.002u {vdd})
rs2_lg s2_lg s2_drive 1k

.save @q.xhg.xq1a.qnpn13g2[ic] @q.xhg.xq1b.qnpn13g2[ic] @q.xhg.xq1c.qnpn13g2[ic]
.save @q.xhg.xq1d.qnpn13g2[ic] @q.xhg.xq1e.qnpn13g2[ic] @q.xhg.xq1f.qnpn13g2[ic]
.save @q.xhg.xq1g.qnpn13g2[ic] @q.xhg.xq1h.qnpn13g2[ic]
.save @q.xhg.xq3a.qnpn13g2[ic] @q.xhg.xq3b.qnpn13g2[ic] @q.xhg.xq3c.qnpn13g2[ic]
.save @q.xhg.xq3d.qnpn13g2[ic] @q.xhg.xq3e.qnpn13g2[ic] @q.xhg.xq3f.qnpn13g2[ic]
.save @q.xlg.xq3a.qnpn13g2[ic] @q.xlg.xq3b.qnpn13g2[ic] @q.xlg.xq3c.qnpn13g2[ic]
.save @q.xlg.xq3d.qnpn13g2[ic] @q.xlg.xq3e.qnpn13g2[ic] @q.xlg.xq3f.qnpn13g2[ic]
.save i(vbias_hg) v(xhg.vb1) v(xhg.vb2) v(s2_lg)
.save v(xhg.vce_q1) v(xhg.vce_q2) v(xhg.vce_q3) v(xhg.vce_q4)
.save v(xhg.vce_qref1) v(xhg.vce_qhelp1) v(xhg.vce_qshift1) v(xhg.vce_qdrop1)
.save v(xhg.vce_qref2) v(xhg.vce_qhelp2) v(xhg.vce_qshift2) v(xhg.vce_qdrop2)
.save v(xhg.vce_qcas1a) v(xhg.vce_qcas1b) v(xhg.vce_qcas2a) v(xhg.vce_qcas2b)
.save v(xnoref.vce_q1) v(xnoref.vce_q2) v(xnoref.vce_q3) v(xnoref.vce_q4)
.save v(xnoref.vce_qref1) v(xnoref.vce_qhelp1) v(xnoref.vce_qshift1) v(xnoref.vce_qdrop1)
.save v(xnoref.vce_qref2) v(xnoref.vce_qhelp2) v(xnoref.vce_qshift2) v(xnoref.vce_qdrop2)
.save v(xnoref.vce_qcas1a) v(xnoref.vce_qcas1b) v(xnoref.vce_qcas2a) v(xnoref.vce_qcas2b)
.save v(xlg.vce_q1) v(xlg.vce_q2) v(xlg.vce_q3) v(xlg.vce_q4)
.save v(xlg.vce_qref1) v(xlg.vce_qhelp1) v(xlg.vce_qshift1) v(xlg.vce_qdrop1)
.save v(xlg.vce_qref2) v(xlg.vce_qhelp2) v(xlg.vce_qshift2) v(xlg.vce_qdrop2)
.save v(xlg.vce_qcas1a) v(xlg.vce_qcas1b) v(xlg.vce_qcas2a) v(xlg.vce_qcas2b)

.control
echo "bias: transient, three copies (HG, IREF absent, LG)"
tran 5n 24u

* Stop if the transient did not reach its end
let time_end = time[length(time)-1]
if time_end < 23.9e-6
  echo "Error: bias transient stopped at $&time_end s"
  quit 1
end
unlet time_end

* Resample on a 5 ns grid, so that sample k is at k x 5 ns
linearize

* Settled window, 14 to 18 us
let settled_first = 2800
let settled_last = 3600

* Collector currents and supply current, settled
let ic1 = 1e3*(@q.xhg.xq1a.qnpn13g2[ic] + @q.xhg.xq1b.qnpn13g2[ic] + @q.xhg.xq1c.qnpn13g2[ic] + @q.xhg.xq1d.qnpn13g2[ic] + @q.xhg.xq1e.qnpn13g2[ic] + @q.xhg.xq1f.qnpn13g2[ic] + @q.xhg.xq1g.qnpn13g2[ic] + @q.xhg.xq1h.qnpn13g2[ic])
let ic3 = 1e3*(@q.xhg.xq3a.qnpn13g2[ic] + @q.xhg.xq3b.qnpn13g2[ic] + @q.xhg.xq3c.qnpn13g2[ic] + @q.xhg.xq3d.qnpn13g2[ic] + @q.xhg.xq3e.qnpn13g2[ic] + @q.xhg.xq3f.qnpn13g2[ic])
let ibias = -1e6*i(vbias_hg)
let ic1_ma = mean(ic1[settled_first,settled_last])
let ic3_ma = mean(ic3[settled_first,settled_last])
let ibias_ua = mean(ibias[settled_first,settled_last])

* Overshoot of VB1 and VB2 after the IREF step at 20 us
let vb1 = v(xhg.vb1)
let vb2 = v(xhg.vb2)
let vb1_before = mean(vb1[3800,4000])
let vb1_after = mean(vb1[4600,4800])
let vb2_before = mean(vb2[3800,4000])
let vb2_after = mean(vb2[4600,4800])
let vb1_overshoot_pct = 100*(vecmax(vb1[4000,4800]) - vb1_after)/(vb1_after - vb1_before)
let vb2_overshoot_pct = 100*(vecmax(vb2[4000,4800]) - vb2_after)/(vb2_after - vb2_before)

* Stage-2 start time, from S2_ON at half supply to Ic3 at 90 % of its final value
* Both times are counted in 5 ns samples from 20 us.
let ic3_start = @q.xlg.xq3a.qnpn13g2[ic] + @q.xlg.xq3b.qnpn13g2[ic] + @q.xlg.xq3c.qnpn13g2[ic] + @q.xlg.xq3d.qnpn13g2[ic] + @q.xlg.xq3e.qnpn13g2[ic] + @q.xlg.xq3f.qnpn13g2[ic]
let ic3_start_mark = 0.9*mean(ic3_start[4600,4800])
let s2_start_mark = 0.5*vecmax(v(s2_lg))
let s2_low_samples = 601*mean(v(s2_lg)[4000,4600] lt s2_start_mark)
let ic3_low_samples = 601*mean(ic3_start[4000,4600] lt ic3_start_mark)
if ic3_low_samples > 600
  echo "Error: stage 2 did not start"
  quit 1
end
let t_stage2_on_ns = 5*(ic3_low_samples - s2_low_samples)

echo "ic1_ma = $&ic1_ma"
echo "ic3_ma = $&ic3_ma"
echo "ibias_ua = $&ibias_ua"
echo "vb1_overshoot_pct = $&vb1_overshoot_pct"
echo "vb2_overshoot_pct = $&vb2_overshoot_pct"
echo "t_stage2_on_ns = $&t_stage2_on_ns"

* Largest Vce of each device over the three states
echo "bias: Vce of every npn13G2 in HG, with IREF absent and in LG"
let vce_worst_v = 0
foreach device q1 q2 q3 q4 qref1 qhelp1 qshift1 qdrop1 qref2 qhelp2 qshift2 qdrop2 qcas1a qcas1b qcas2a qcas2b
  let vce_hg = vecmax(v(xhg.vce_$device)[settled_first,settled_last])
  let vce_noref = vecmax(v(xnoref.vce_$device)[settled_first,settled_last])
  let vce_lg = vecmax(v(xlg.vce_$device)[settled_first,settled_last])
  let vce_pair = (vce_hg + vce_noref + abs(vce_hg - vce_noref))/2
  let vce_device = (vce_pair + vce_lg + abs(vce_pair - vce_lg))/2
  let vce_worst_v = (vce_worst_v + vce_device + abs(vce_worst_v - vce_device))/2
  echo "vce_{$device}_v = $&vce_device"
end
echo "vce_worst_v = $&vce_worst_v"
.endc
.end
