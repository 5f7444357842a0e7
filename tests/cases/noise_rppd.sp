thermal noise of one rppd resistor at 105 C
.lib cornerRES.lib res_typ
.temp 105

* current drive leaves the resistor's own noise at the node
itest 0 a dc 0 ac 1
xres a 0 0 rppd w=0.5u l=10u m=1 b=0

.control
set wr_singlescale
set wr_vecnames
ac lin 3 1Meg 2.44G
wrdata impedance.txt v(a)
noise v(a) itest lin 3 1Meg 2.44G
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
