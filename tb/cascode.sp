cascode: VCAS1 and VCAS2 with current drawn from them

* Supply and reference
vdd vdd 0 {vdd}
iref_hg iref_hg 0 dc 50u
iref_lg iref_lg 0 dc 50u
vs2_off s2_off 0 dc 0

* High gain, both cascode bases loaded as Q2 and Q4 load them when a blocker saturates them
xhg iref_hg vdd vb1_hg vb2_hg vcas1_hg vcas2_hg vdd 0 lna_bias
vload load 0 dc 0
rload load 0 1meg
bload1 vcas1_hg 0 i=v(load)
bload2 vcas2_hg 0 i=v(load)

* Low gain, stage 2 off and its clamp open, unloaded
xlg iref_lg s2_off vb1_lg vb2_lg vcas1_lg vcas2_lg vdd 0 lna_bias

.control
echo "cascode: VCAS1 and VCAS2 loaded from 0 to 2 mA in high gain"
dc vload 0 2m 50u

* Stop if the sweep did not reach its end
let points = length(v(vcas1_hg))
if points < 41
  echo "Error: cascode sweep stopped after $&points points"
  quit 1
end

* Unloaded, and loaded at 1 mA (sample 20 of the 50 uA steps)
let vcas1_idle_v = v(vcas1_hg)[0]
let vcas2_idle_v = v(vcas2_hg)[0]
let vcas1_loaded_v = v(vcas1_hg)[20]
let vcas2_loaded_v = v(vcas2_hg)[20]
let vcas2_lg_v = v(vcas2_lg)[0]
echo "vcas1_idle_v = $&vcas1_idle_v"
echo "vcas1_loaded_v = $&vcas1_loaded_v"
echo "vcas2_idle_v = $&vcas2_idle_v"
echo "vcas2_loaded_v = $&vcas2_loaded_v"
echo "vcas2_lg_v = $&vcas2_lg_v"
.endc
.end
