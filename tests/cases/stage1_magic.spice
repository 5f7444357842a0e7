* lna_stage1 in the form Magic extracts it, written by hand for the wiring tests
.subckt lna_stage1 IN OUT E FEED VB VCAS VDD VSS
X0 mid VSS VSS rhigh l=30.3u w=0.5u b=0
X1 FEED OUT VSS rsil l=20.5u w=0.5u
X3 OUT FEED cap_cmim l=21.5u w=21.5u
X4 base E cap_cmim l=25.8u w=25.8u
X6 IN base cap_cmim l=21.5u w=21.5u
X8 base VB VSS rppd l=14.3u w=0.5u b=0
X9 OUT VCAS mid VSS npn13g2 nx=10
X10 OUT VCAS mid VSS npn13g2 nx=10
X11 OUT VCAS mid VSS npn13g2 nx=10
X12 mid base E VSS npn13g2 nx=10
X13 mid base E VSS npn13g2 nx=10
X14 mid base E VSS npn13g2
+ nx=10
X15 mid base E VSS npn13g2 nx=10
X16 mid base E VSS npn13g2 nx=10
XQD E E base VSS npn13g2 nx=1
X18 VSS VSS VSS VSS npn13g2 nx=10
Cw0 E VSS 3.44e-14
Cw1 base VSS 2.1e-14
Cw2 OUT VSS 3.3e-14
Rfloat0 net_25_7_5 0 1e15
.ends lna_stage1
