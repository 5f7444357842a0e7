core_rf: high-gain S21 of dit_twogain_lna around the fully extracted core
.include ../design/lna.spice

* Blocks around the core, from their schematics
.include ../build/netlist/sub/lna_atten.spice
.include ../build/netlist/sub/lna_gain_drv.spice
.include ../build/netlist/sub/lna_clamp.spice

* Supplies and enables
vdd vdd 0 {vdd}
vddd vddd 0 {vdd_dig}
xinv_s2 s2_en 0 vddd 0 sg13g2_inv_1
xinv_byp byp_en vddd vddd 0 sg13g2_inv_1

* High gain between 50 ohm ports, pad model on the input
vport1 in 0 dc 0 ac 1 portnum=1 z0=50
rpad in pad 2
cpad pad 0 80f
xlna in out vdd 0 vddd iref s2_en byp_en lna
iref iref 0 dc 50u
vport2 out 0 dc 0 ac 0 portnum=2 z0=50

* Probe ports only, since a flat extraction renames every inner net
.control
sp lin 1 2.44G 2.44G
let hg_s21_db = db(S_2_1)
let hg_s11_db = db(S_1_1)
print hg_s21_db hg_s11_db
.endc
.end
