* lna_core: the drawn core of dit_twogain_lna

* RFIN is the pad and ESD node. LBIN is the far end of Lb, E1 takes Le to VSS,
* FEED1 and TANK1 take L1, and TANK1 also feeds the low-gain path.
.subckt lna_core RFIN LBIN E1 FEED1 TANK1 RFOUT IREF S2_ON VDD VSS
xesd RFIN VDD VSS lna_esd
xs1 LBIN TANK1 E1 FEED1 vb1 vcas1 VDD VSS lna_stage1
xs2 TANK1 RFOUT vb2 vcas2 VDD VSS lna_stage2
xbias IREF S2_ON vb1 vb2 vcas1 vcas2 VDD VSS lna_bias
.ends lna_core
