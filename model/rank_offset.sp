baomedi model block bench: the rank stage's offset, one mismatch sample
* The rank stage with VR from a source and its pair gates 0.25 V below VR, at VR + u and 0.25 V above VR:
* u_median is the u at which the pairs take I_SUM between them (no current into the VR source). The model
* bench runs it once for each seed, with the kit's mismatch on in the rank stage alone.
.include cells/baomedi_enable.spice
.include cells/baomedi_bias.spice
.include cells/baomedi_rank.spice
.include benches/fixture.sp

.param vr=1.85
XE vdd 0 en pd pd_b baomedi_enable
XB vdd 0 ib nb nbf ncas pb pcas pd pd_b baomedi_bias
XR vdd 0 vlo vm vhi vr vrl gu p nb pb pd pd_b baomedi_rank
VR vr 0 {vr}
VM vm 0 {vr}
VLO vlo 0 {vr-0.25}
VHI vhi 0 {vr+0.25}

.control
op
let lo = v(vr) - 0.1
let hi = v(vr) + 0.1
let vr = v(vr)
dc VM $&lo $&hi 0.2m
meas dc cross when i(vr)=0
let u_median = cross - op1.vr
echo "u_median = $&u_median"
.endc
.end
