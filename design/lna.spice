* lna: dit_twogain_lna

.include lna_coil.spice
.include lna_core.spice

.subckt lna RFIN RFOUT VDD VSS VDDD IREF S2_EN BYP_EN
xcore rfin_core lbin e1 feed1 tank1 s2_out IREF s2_on vdd_core vss_core lna_core

* Bus resistances of the drawn core, where the pulse current flows
* Magic gives npn13G2 wires no resistance, so these come from the drawn widths of lna_core and
* lna_esd: 1.65 squares of 20 um TopMetal2 from each ESD pad to the core pin (11 mohm/sq, 18 mohm)
* and the ESD array's Metal1-Metal4 bar, 6.5 um by 44 um (23 mohm/sq, 0.16 ohm end to end).
* The clamp's own wiring is not drawn yet.
xbus_pad RFIN rfin_core Rparasitic r=0.18
xbus_vdd VDD vdd_core Rparasitic r=0.18
xbus_vss VSS vss_core Rparasitic r=0.18

* Coils, off the drawn core
xlb rfin_core lbin lna_coil L=9.8n
xle e1_pin VSS lna_coil L=0.34n
xl1 feed1 tank1 lna_coil L=4n

* Schematic blocks
xatt tank1 s2_out RFOUT byp_on byp_onb VSS lna_atten
xdrv S2_EN BYP_EN s2_on byp_on byp_onb VDDD VDD VSS lna_gain_drv
xclamp VDD VSS lna_clamp

* Wiring between the leaves, from the flat extraction of lna_core less the leaves' own
* extractions (make extract). The bias nets carry 4 to 14 fF more, under 1 % of their
* decoupling capacitors, and are left out because they are not ports of the core.
xwire_rfin rfin_core vss_core cparasitic c=6f
xwire_tank tank1 vss_core cparasitic c=63f
* Emitter wiring of lna_stage1 from the Q1 array to its E pin, which the leaf's netlist cannot
* hold because its port E must stay on the Q1 side: the drawn resistance (layout/wiring.py) and
* the drawn part of the emitter loop, which Magic does not extract, so that xle is the coil alone
xwire_e1 e1 e1_loop Rparasitic r=0.076 TC1=2.40e-3
xwire_e1_loop e1_loop e1_pin lna_coil L=0.04n

* Estimated wiring to the attenuator, which is not drawn yet
xwire_atten_in tank1 VSS cparasitic c=30f
xwire_atten_s2 s2_out VSS cparasitic c=30f
xwire_atten_out RFOUT VSS cparasitic c=30f
.ends lna
