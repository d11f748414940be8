baomedi clamp positions and clamp currents at the median, outside CI
.include cells/baomedi.spice
VDD vdd 0 {vdd}
VEN en 0 {vdd}
IB vdd ib 0.5u
IB2 vdd ib2 0.5u
IB3 vdd ib3 0.5u
VA a 0 0.7
VB b 0 0.75
VC c 0 0.8
VD d 0 1.15
VE e 0 1.2
VF f 0 1.25
VG g 0 1.6
VH h 0 1.65
VI i 0 1.7
XL vdd 0 a b c outl ib en baomedi
XM vdd 0 d e f outm ib2 en baomedi
XH vdd 0 g h i outh ib3 en baomedi

.control
op

* rest points of the saturated outputs against VR, median low, middle and high in the range
foreach s l m h
  let lowgap = v(x{$s}.vr) - v(x{$s}.xc.v1)
  let highgap = v(x{$s}.xc.v3) - v(x{$s}.vr)
  let medgap = 1000*(v(x{$s}.xc.v2) - v(x{$s}.vr))
  let lowleak = 1e9*(@n.x{$s}.xc.xp2.xcl.xmlm1.nsg13_hv_pmos[ids] + @n.x{$s}.xc.xp2.xcl.xmlm2.nsg13_hv_pmos[ids] + @n.x{$s}.xc.xp2.xcl.xmlm3.nsg13_hv_pmos[ids])
  let highleak = 1e9*@n.x{$s}.xc.xp2.xcu.xmcu.nsg13_hv_pmos[ids]
  let pgap = 1000*(v(x{$s}.xc.xr.p) - v(x{$s}.vr))
  let gugap = v(x{$s}.vr) - v(x{$s}.xc.gu)
  let irs = 1e9*@n.x{$s}.xc.xr.xmrs.nsg13_hv_nmos[ids]
  let if3 = 1e9*@n.x{$s}.xc.xr.xmf3.nsg13_hv_nmos[ids]
  let if1 = 1e9*@n.x{$s}.xc.xr.xmf1.nsg13_hv_nmos[ids]
  let vgu = v(x{$s}.xc.gu)
  echo "median $s: XMRS $&irs nA at GU $&vgu V, XMF3 $&if3 nA, XMF1 $&if1 nA"
  echo "median $s: P $&pgap mV above VR, GU $&gugap V below VR"
  echo "median $s: lower clamp $&lowgap V below VR, upper clamp $&highgap V above, median output $&medgap mV from VR, leak at the median lower $&lowleak nA upper $&highleak nA"
end
.endc
.end
