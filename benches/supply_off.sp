baomedi power-down current, generator off and its pin floating
.include cells/baomedi.spice
.include benches/fixture.sp
.param enable=0

VA a 0 0.9
VB b 0 1.2
VC c 0 1.5
X1 a in1 column
X2 b in2 column
X3 c in3 column
XDUT vdd 0 in1 in2 in3 out ib en baomedi

.control
tran 20n 20u
meas tran idd avg i(VDD) from=15u to=20u
meas tran igen avg i(VGEN) from=15u to=20u
meas tran vpin avg v(ib) from=15u to=20u
let ipd_na = -1e9*(idd + igen)
let idd_na = -1e9*idd
let ibias_na = -1e9*igen
echo "idd_na = $&idd_na"
echo "ibias_na = $&ibias_na"
echo "ipd_na = $&ipd_na"
.endc
.end
