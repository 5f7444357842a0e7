noise figure of a matched 3 dB pad at 105 C
.temp 105

* noiseless 50 ohm source and load
vsrc emf 0 dc 0 ac 1
rsrc emf in 50 noisy=0
rload out 0 50 noisy=0

* pi pad with a loss of exactly 2, so F = 1 + T / 290 K
rshunt1 in 0 {50*(3+2*sqrt(2))}
rseries in out {50/(2*sqrt(2))}
rshunt2 out 0 {50*(3+2*sqrt(2))}

.control
set wr_singlescale
set wr_vecnames
noise v(out) vsrc lin 1 2.44G 2.44G
setplot noise1
wrdata noise_hg.txt onoise_spectrum
ac lin 1 2.44G 2.44G
wrdata gain_hg.txt v(out)
.endc
.end
