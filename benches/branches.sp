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
show n.xdut.xc.xp1.xmc1.nsg13_hv_nmos n.xdut.xc.xp1.xmc2.nsg13_hv_nmos : ids
show n.xdu2.xc.xp1.xmc1.nsg13_hv_nmos n.xdu2.xc.xp1.xmc2.nsg13_hv_nmos : ids
.endc
.end
