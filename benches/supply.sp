baomedi active supply current, I(VDD) plus I(IBIAS)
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
tran 20n 20u
meas tran idd avg i(VDD) from=15u to=20u
meas tran igen avg i(VGEN) from=15u to=20u
let iq_ua = -1e6*(idd + igen)
let ibias_ua = -1e6*igen
echo "ibias_ua = $&ibias_ua"
echo "iq_ua = $&iq_ua"
.endc
.end
