lna_gain_drv check with real loads

.include sg13g2_stdcell.spice

* Supplies, the input cells on their own VDDD source
vdd vdd 0 {vdd}
vddd vddd 0 {vdd_dig}
vddd_cells vddd_cells 0 {vdd_dig}

* Inputs, HG (S2_EN = 1, BYP_EN = 0) until 2 us, LG until 4 us, then HG
vhg hg 0 pwl(0 {vdd_dig} 2u {vdd_dig} 2.001u 0 4u 0 4.001u {vdd_dig})
vlg lg 0 pwl(0 0 2u 0 2.001u {vdd_dig} 4u {vdd_dig} 4.001u 0)
xs2_cell s2_en lg vddd_cells 0 sg13g2_inv_1
xbyp_cell byp_en hg vddd_cells 0 sg13g2_inv_1

xdrv s2_en byp_en s2_on byp_on byp_onb vddd vdd 0 lna_gain_drv

* Loads, gates in lna_bias (50 fF) and switch gates in lna_atten (1 pF)
cs2_on s2_on 0 50f
cbyp_on byp_on 0 1p
cbyp_onb byp_onb 0 1p

.save v(vdd) v(vddd) v(s2_en) v(byp_en) v(s2_on) v(byp_on) v(byp_onb) i(vdd) i(vddd)

.control
echo "gain_drv: transient HG, LG, HG"
tran 0.1n 6u

* Thresholds from the supplies
let low = 0.1*vecmax(v(vdd))
let high = 0.9*vecmax(v(vdd))
let half = 0.5*vecmax(v(vdd))
let half_dig = 0.5*vecmax(v(vddd))

* Static current of VDD and VDDD together, in both states
let idd = -1e6*(i(vdd) + i(vddd))
meas tran idd_hg avg idd from=1.5u to=1.9u
meas tran idd_lg avg idd from=3.5u to=3.9u
let idd_static_ua = (idd_hg + idd_lg + abs(idd_hg - idd_lg))/2

* Rise and fall, 10 to 90 %, one edge of each kind on every output
* A failed measure keeps -1, which stops the run below.
let rise_s2_on = -1
let fall_s2_on = -1
let rise_byp_on = -1
let fall_byp_on = -1
let rise_byp_onb = -1
let fall_byp_onb = -1
meas tran fall_s2_on trig v(s2_on) val=high fall=1 targ v(s2_on) val=low fall=1
meas tran rise_s2_on trig v(s2_on) val=low rise=1 targ v(s2_on) val=high rise=1
meas tran rise_byp_on trig v(byp_on) val=low rise=1 targ v(byp_on) val=high rise=1
meas tran fall_byp_on trig v(byp_on) val=high fall=1 targ v(byp_on) val=low fall=1
meas tran fall_byp_onb trig v(byp_onb) val=high fall=1 targ v(byp_onb) val=low fall=1
meas tran rise_byp_onb trig v(byp_onb) val=low rise=1 targ v(byp_onb) val=high rise=1

* Delay from the enable inputs to the outputs, 50 % to 50 %
let delay_s2 = -1
let delay_byp = -1
meas tran delay_s2 trig v(s2_en) val=half_dig fall=1 targ v(s2_on) val=half fall=1
meas tran delay_byp trig v(byp_en) val=half_dig rise=1 targ v(byp_on) val=half rise=1

* Stop if any edge is missing
let edges = vector(8)
let edges[0] = rise_s2_on
let edges[1] = fall_s2_on
let edges[2] = rise_byp_on
let edges[3] = fall_byp_on
let edges[4] = rise_byp_onb
let edges[5] = fall_byp_onb
let edges[6] = delay_s2
let edges[7] = delay_byp
if vecmin(edges) < 0
  echo "Error: an output edge was not found"
  quit 1
end

let t_edge_ns = 1e9*vecmax(edges[0,5])
let t_delay_ns = 1e9*vecmax(edges[6,7])
echo "idd_static_ua = $&idd_static_ua"
echo "t_edge_ns = $&t_edge_ns"
echo "t_delay_ns = $&t_delay_ns"
.endc
.end
