* lna_coil: lumped coil model, Q = 10 at 2.44 GHz

* The series R is fixed, so the loss does not grow above the band and K and mu to 20 GHz are not flattered.
.subckt lna_coil A B L=1n
.param resistance = {2*3.14159265*2.44e9*L/10}
lcoil A inner {L}
rcoil inner B {resistance}
.ends lna_coil
