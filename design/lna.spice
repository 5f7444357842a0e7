* lna: dit_twogain_lna

.include lna_coil.spice
.include lna_core.spice

.subckt lna RFIN RFOUT VDD VSS VDDD IREF S2_EN BYP_EN
xcore RFIN lbin e1 feed1 tank1 RFOUT IREF s2_on VDD VSS lna_core

* Coils, off the drawn core
xlb RFIN lbin lna_coil L=9.5n
xle e1 VSS lna_coil L=0.37n
xl1 feed1 tank1 lna_coil L=4n

* Schematic blocks
xatt tank1 RFOUT byp_on byp_onb VSS lna_atten
xdrv S2_EN BYP_EN s2_on byp_on byp_onb VDDD VDD VSS lna_gain_drv
xclamp VDD VSS lna_clamp

* Estimated wire loads between the core and the schematic blocks
xwire_tank tank1 VSS cparasitic c=30f
xwire_out RFOUT VSS cparasitic c=30f
.ends lna
