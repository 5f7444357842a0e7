dit_twogain_lna rail clamp on a 10 us supply ramp

xclamp vdd 0 lna_clamp

* Supply ramp through its source resistance
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10

.control
save i(vsupply)
tran 5n 30u 0 20n

* Fail the run if the transient stopped short
if time[length(time) - 1] < 29.9u
  echo "error: the transient stopped short"
  quit 1
end

* Take the peak over the ramp and the 20 us after it
let i_clamp = -i(vsupply)
let i_peak_ua = vecmax(i_clamp) * 1e6
print i_peak_ua
.endc
.end
