Bias start-up from a 10 us supply ramp, with diode loads on every output

vdd avdd 0 pwl(0 0 10u {vdd})
xdut ib1 ib_ota2 ib_ref ib_cm avdd 0 bias
vsense ib1 ib_ota1 0
xload1 ib_ota1 ib_ota1 0 0 sg13_hv_nmos w=5u l=2u ng=1
xload2 ib_ota2 ib_ota2 0 0 sg13_hv_nmos w=5u l=2u ng=1
xload3 ib_ref ib_ref 0 0 sg13_hv_nmos w=5u l=2u ng=1
xload4 ib_cm ib_cm 0 0 sg13_hv_nmos w=5u l=2u ng=1

.control
set num_threads=1
save i(vsense) i(vdd)
tran 10n 30u 0 20n
let ib = i(vsense)
meas tran ib_end find ib at=30u
meas tran idd_end find i(vdd) at=30u
let ib_ua = 1e6*ib_end
let idd_bias_ua = -1e6*idd_end

* START TIME
* start_time_us is the time after the end of the ramp (10 us) from which the
* ib_ota1 current stays within 5% of its value at 30 us, and 0 if it already does
* when the ramp ends. A bias that never started holds almost nothing at 30 us,
* so anything under half the design current is reported as 1000 us.
let outside = abs(ib - ib_end) gt 0.05*abs(ib_end)
let start_time_us = max(0, 1e6*vecmax(time*outside) - 10)
if ib_ua < 5
  let start_time_us = 1000
end
echo "start_time_us = $&start_time_us"
echo "ib_ua = $&ib_ua"
echo "idd_bias_ua = $&idd_bias_ua"
.endc
.end
