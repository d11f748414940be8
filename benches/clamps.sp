baomedi clamp positions and clamp currents at the median, outside CI
.include cells/baomedi.spice
VDD vdd 0 {vdd}
VEN en 0 {vdd}
IB vdd ib 0.5u
IB2 vdd ib2 0.5u
VA a 0 0.7
VB b 0 0.75
VC c 0 0.8
VD d 0 1.6
VE e 0 1.65
VF f 0 1.7
XL vdd 0 a b c outl ib en baomedi
XH vdd 0 d e f outh ib2 en baomedi

.control
op

* rest points of the saturated outputs against VR, median at both ends of the range
let low = vector(2)
let high = vector(2)
let low[0] = v(xl.vr) - v(xl.xc.v1)
let low[1] = v(xh.vr) - v(xh.xc.v1)
let high[0] = v(xl.xc.v3) - v(xl.vr)
let high[1] = v(xh.xc.v3) - v(xh.vr)
let lower_clamp_min_v = vecmin(low)
let lower_clamp_max_v = vecmax(low)
let upper_clamp_min_v = vecmin(high)
let upper_clamp_max_v = vecmax(high)
echo "lower_clamp_min_v = $&lower_clamp_min_v"
echo "lower_clamp_max_v = $&lower_clamp_max_v"
echo "upper_clamp_min_v = $&upper_clamp_min_v"
echo "upper_clamp_max_v = $&upper_clamp_max_v"

* clamp current into the median output
let leak = vector(4)
let leak[0] = @n.xl.xc.xp2.xmlm1.nsg13_hv_pmos[ids] + @n.xl.xc.xp2.xmlm2.nsg13_hv_pmos[ids] + @n.xl.xc.xp2.xmlm3.nsg13_hv_pmos[ids]
let leak[1] = @n.xh.xc.xp2.xmlm1.nsg13_hv_pmos[ids] + @n.xh.xc.xp2.xmlm2.nsg13_hv_pmos[ids] + @n.xh.xc.xp2.xmlm3.nsg13_hv_pmos[ids]
let leak[2] = @n.xl.xc.xp2.xmcu.nsg13_hv_pmos[ids]
let leak[3] = @n.xh.xc.xp2.xmcu.nsg13_hv_pmos[ids]
let clamp_leak_na = 1e9*vecmax(abs(leak))
echo "clamp_leak_na = $&clamp_leak_na"
.endc
.end
