* Block benches of the model fit

* Coils, bus resistances and wiring come from the IP level as parameters (ip_values.spice).

* Stage 1 with the pad, the ESD array, Lb, Q1's emitter wiring, Le and the L1 tank, loaded by stage 2
* and the attenuator
.subckt stage1_block SRC TANK OUT S2_ON BYP_ON BYP_ONB VDD

* source, pad model and bus
rsource SRC rfin 50
rpad rfin pad 2
cpad pad 0 80f
xbus_pad rfin bus_end Rparasitic r={bus_pad}
xbus_vdd VDD vdd_core Rparasitic r={bus_vdd}
xbus_vss 0 vss_core Rparasitic r={bus_vss}

* ESD node, the sources sense the current into the core and into Lb
vsense_core bus_end rfin_core dc 0
xesd rfin_core vdd_core vss_core lna_esd
xwire_rfin rfin_core vss_core cparasitic c={wire_rfin}
vsense_lb rfin_core lb_top dc 0

* stage 1 and its coils
xlb lb_top lbin lna_coil L={coil_lb}
xs1 lbin TANK e1 feed1 vb1 vcas1 vdd_core vss_core lna_stage1
vsense_le e1 le_top dc 0
xwire_e1 le_top e1_loop Rparasitic r={wire_e1} TC1={wire_e1_tc1}
xwire_e1_loop e1_loop e1_pin lna_coil L={wire_e1_loop}
xle e1_pin 0 lna_coil L={coil_le}
xl1 feed1 TANK lna_coil L={coil_l1}
xwire_tank TANK vss_core cparasitic c={wire_tank}
xwire_atten_in TANK 0 cparasitic c={wire_atten_in}

* next stages and the 50 ohm load
xs2 TANK s2_out vb2 vcas2 vdd_core vss_core lna_stage2
xatt TANK s2_out OUT BYP_ON BYP_ONB 0 lna_atten
xwire_atten_s2 s2_out 0 cparasitic c={wire_atten_s2}
xwire_atten_out OUT 0 cparasitic c={wire_atten_out}
rload OUT 0 50

* bias from a 50 uA reference
xbias iref S2_ON vb1 vb2 vcas1 vcas2 vdd_core vss_core lna_bias
ireference iref 0 dc 50u
.ends stage1_block

* Stage 2 or the attenuator path from the tank node, loaded by 50 ohm
.subckt stage2_block IN OUT S2_ON BYP_ON BYP_ONB VDD
xbus_vdd VDD vdd_core Rparasitic r={bus_vdd}
xbus_vss 0 vss_core Rparasitic r={bus_vss}

* stage 2 on its own supply source, to read its current
vsense_vdd vdd_core vdd_stage2 dc 0
xs2 IN s2_out vb2 vcas2 vdd_stage2 vss_core lna_stage2
xatt IN s2_out OUT BYP_ON BYP_ONB 0 lna_atten
xwire_atten_s2 s2_out 0 cparasitic c={wire_atten_s2}
xwire_atten_out OUT 0 cparasitic c={wire_atten_out}
rload OUT 0 50

* bias from a 50 uA reference
xbias iref S2_ON vb1 vb2 vcas1 vcas2 vdd_core vss_core lna_bias
ireference iref 0 dc 50u
.ends stage2_block
