baomedi clamp references and clamp currents at the median, outside CI
.include cells/baomedi.spice
* three selectors with medians of 0.75 V, 1.2 V and 1.65 V, each fed exactly 0.5 uA; the deck probes the
* clamp devices by name, so it runs on the schematic (make clamps), whose DC levels the extraction keeps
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
* V2 carries the median in each selector; the clamp currents are those of preamplifier 2's own clamps
let lowmax = 0
let lowmin = 1e30
let highmax = 0
let highmin = 1e30
foreach s l m h
  let medgap = 1000*(v(x{$s}.xc.v2) - v(x{$s}.vr))
  let pgap = 1000*(v(x{$s}.p) - v(x{$s}.xc.v2))
  let lgap = 1000*(v(x{$s}.xc.v2) - v(x{$s}.xc.vrl))
  let lowgap = v(x{$s}.vr) - v(x{$s}.xc.v1)
  let highgap = v(x{$s}.xc.v3) - v(x{$s}.vr)
  let lowleak = 1e9*(@n.x{$s}.xc.xp2.xcl.xmlm1.nsg13_hv_pmos[ids] + @n.x{$s}.xc.xp2.xcl.xmlm2.nsg13_hv_pmos[ids] + @n.x{$s}.xc.xp2.xcl.xmlm3.nsg13_hv_pmos[ids])
  let highleak = 1e9*@n.x{$s}.xc.xp2.xcu.xmcu.nsg13_hv_pmos[ids]
  echo "median $s: V2 - VR $&medgap mV, P - V2 $&pgap mV, V2 - VRL $&lgap mV"
  echo "median $s: clamp current into the median, lower $&lowleak nA, upper $&highleak nA"
  echo "median $s: saturated outputs $&lowgap V below VR and $&highgap V above"
  let lowmax = max(lowmax, lowleak)
  let lowmin = min(lowmin, lowleak)
  let highmax = max(highmax, highleak)
  let highmin = min(highmin, highleak)
end
* the least and greatest clamp current into the median over the three levels
let lower_min_na = lowmin
let lower_max_na = lowmax
let upper_min_na = highmin
let upper_max_na = highmax
echo "lower_min_na = $&lower_min_na"
echo "lower_max_na = $&lower_max_na"
echo "upper_min_na = $&upper_min_na"
echo "upper_max_na = $&upper_max_na"
.endc
.end
