* lna_stage1 split at its wiring, cut off in the middle of a line as by an interrupted write
.subckt lna_stage1 IN OUT E FEED VB VCAS VDD VSS
X0 mid VSS VSS rhigh l=30.3u w=0.5u b=0
X1 FEED OUT VSS rsil l=20.5u w=0.5u
X3 OUT FEED cap_cmim l=21.5u w=21.5u
X4 base_feed E cap_cmim l=25.8u w=25.8u
X6 IN base_feed cap_cmim l=21.5u w=21.5u
X8 base_feed VB VSS rppd l=14.3u w=0.5u b=0
X9 q2_collector VCAS mid VSS npn13g2 nx=10
X10 q2_collector VCAS mid VSS npn13g2 nx=10
X11 q2_collector VCAS mid VSS npn13g2 nx=10
X12 mid base E VSS npn13g2 nx=10
X13 mid base E VSS npn13g2 nx=10
X14 mid base E VS