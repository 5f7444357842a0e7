* lna_stage1 with its base and OUT split at their drawn wiring, as layout/wiring.py writes it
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
X14 mid base E VSS npn13g2 nx=10
X15 mid base E VSS npn13g2 nx=10
X16 mid base E VSS npn13g2 nx=10
XQD E E base_feed VSS npn13g2 nx=1
X18 VSS VSS VSS VSS npn13g2 nx=10
Cw0 E VSS 3.44e-14
Cw1 base VSS 2.1e-14
Cw2 OUT VSS 3.3e-14
Rfloat0 net_25_7_5 0 1e15
Rwire_base base base_feed 0.5102 tc1=0.002536
Rwire_q2_collector q2_collector OUT 6.889 tc1=0.002983
.ends lna_stage1
