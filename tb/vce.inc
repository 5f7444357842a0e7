* Largest abs(Vce) of every npn13G2 over the run, as collector net minus emitter net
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
let vce_qclamp1 = abs(v(xlna.vdd_core) - v(xlna.xcore.vcas1))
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
meas tran vce_qclamp1_v max vce_qclamp1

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
let vce_max_v = max(vce_max_v, vce_qclamp1_v)
print vce_max_v
