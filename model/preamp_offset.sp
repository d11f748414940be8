baomedi model block bench: the preamplifier's input offset, one mismatch sample
* The preamplifier of model/preamp.sp, its output held at VR + uk, the median's distance from VR: vd_star is
* the input difference INP - INN at which it drives no current into its output. The model bench runs it once
* for each seed, with the kit's mismatch on in one group of the preamplifier's devices.
.include cells/baomedi_enable.spice
.include cells/baomedi_bias.spice
.include cells/baomedi_preamp.spice
.include cells/baomedi_rank.spice
.include cells/baomedi.spice
.include benches/fixture.sp

.param level=1.2 vr=1.85 uk=0
XE vdd 0 en pd pd_b baomedi_enable
XB vdd 0 ib nb nbf ncas pb pcas pd pd_b baomedi_bias
XP vdd 0 inp inn vk vrl gu p nb nbf ncas pb pcas pd pd_b t baomedi_preamp
XR vdd 0 vk vlo vhi vr vrl gu p nb pb pd pd_b baomedi_rank
XW 0 vr 0 nb nbf ncas pb pcas p t vdd vdd vdd pd pd_b ib en baomedi_loads
VINN inn 0 {level}
VINP inp 0 {level}
VR vr 0 {vr}
VK vk 0 {vr+uk}
VLO vlo 0 {vr-0.3}
VHI vhi 0 {vr+0.4}

.control
op
let lo = v(inn) - 0.03
let hi = v(inn) + 0.03
let level = v(inn)
dc VINP $&lo $&hi 0.1m
meas dc cross when i(vk)=0
let vd_star = cross - op1.level
echo "vd_star = $&vd_star"
.endc
.end
