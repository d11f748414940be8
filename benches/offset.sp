baomedi offset, one mismatch sample, VIN2 the median
.include cells/baomedi.spice
.include benches/fixture.sp

VA a 0 0.9
VB b 0 1.2
VC c 0 1.5
X1 a in1 column
X2 b in2 column
X3 c in3 column
XDUT vdd 0 in1 in2 in3 out ib en baomedi

.control
tran 20n 15u
meas tran vout avg v(out) from=14u to=15u
let offset_mv = 1000*(vout - 1.2)
echo "offset_mv = $&offset_mv"
.endc
.end
