baomedi transfer curve, VIN1 0.9 V, VIN2 1.5 V, VIN3 swept 0.7 V to 1.7 V
.include cells/baomedi.spice
.include benches/fixture.sp

V1 s1 0 0.9
V2 s2 0 1.5
V3 s3 0 0.7
X1 s1 in1 column
X2 s2 in2 column
X3 s3 in3 column
XDUT vdd 0 in1 in2 in3 out ib en baomedi

.control
dc V3 0.7 1.7 5m

* median of 0.9 V, 1.5 V and VIN3 is VIN3 clipped to the other two
let vin3 = v(in3)
let lo = vin3 le 0.9
let hi = vin3 ge 1.5
let median = 0.9*lo + 1.5*hi + vin3*(1 - lo)*(1 - hi)
let error_mv = 1000*(v(out) - median)
let max_error_mv = vecmax(abs(error_mv))

set wr_singlescale
set wr_vecnames
wrdata transfer.dat v(in3) v(out)
echo "max_error_mv = $&max_error_mv"
.endc
.end
