baomedi preamplifier branches with 1 V across the inputs, outside CI
.include cells/baomedi.spice
VDD vdd 0 {vdd}
VIN1 in1 0 0.7
VIN2 in2 0 1.7
VIN3 in3 0 1.7
VIN4 in4 0 1.7
VIN5 in5 0 0.7
VIN6 in6 0 0.7
VEN en 0 {vdd}
IB vdd ib 0.5u
IB2 vdd ib2 0.5u
XDUT vdd 0 in1 in2 in3 out ib en baomedi
XDU2 vdd 0 in4 in5 in6 out2 ib2 en baomedi
.control
op
print v(out) v(out2)

* cascode branch currents of the saturated preamplifier, VIN 1 V above and 1 V below the output
let ia = @n.xdut.xc.xp1.xmc1.nsg13_hv_nmos[ids]
let ib = @n.xdut.xc.xp1.xmc2.nsg13_hv_nmos[ids]
let ic = @n.xdu2.xc.xp1.xmc1.nsg13_hv_nmos[ids]
let id = @n.xdu2.xc.xp1.xmc2.nsg13_hv_nmos[ids]
let branches = vector(4)
let branches[0] = ia
let branches[1] = ib
let branches[2] = ic
let branches[3] = id
let starved_branch_ua = 1e6*vecmin(branches)
echo "starved_branch_ua = $&starved_branch_ua"
.endc
.end
