baomedi model block bench: the rank stage alone, free
* One copy of the core as drawn, with VR loaded by the follower, the sample capacitor and the top level's
* estimated loads, as in the loop. The rank stage's median gate V1 is held at VM and the other two 0.25 V
* below and above it (about the preamplifiers' clamp levels); VR settles where the pairs put it. It gives
* VR against the median, the VR node's impedance and the stage's noise at VR. model/rank.sp is the same
* stage with VR held.
* The model bench sets vm (the median gate of the small-signal runs) and vrlo and vrhi (the VR at which the
* follower puts VOUT 0.1 V beyond the input range) after this deck; the last .param wins.
.include cells/baomedi.spice
.include benches/fixture.sp

.param vm=1.85 vrlo=1.2 vrhi=2.5
.csparam vrlo={vrlo}
.csparam vrhi={vrhi}
XE vdd 0 en pd pd_b baomedi_enable
XB vdd 0 ib nb nbf ncas pb pcas pd pd_b baomedi_bias
VIN vin 0 1.2

XC2 vdd 0 vin vin vin vin vr2 nb nbf ncas pb pcas pd pd_b p2 tq1 tq2 tq3 baomedi_core
XF2 vdd 0 vr2 vout2 nb pd baomedi_follower
XW2 0 vr2 vout2 nb nbf ncas pb pcas p2 tq1 tq2 tq3 vdd pd pd_b ib en baomedi_loads
VM xc2.v1 0 dc {vm} ac 1
ELO elo 0 xc2.v1 0 1
VLO elo xc2.v2 0.25
EHI ehi 0 xc2.v1 0 1
VHI xc2.v3 ehi 0.25
IVR 0 vr2 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* VR against the median gate, the others 0.25 V below and above it, swept down from the top (at ss_cold no
* operating point was found from scratch at vrlo)
let vmhi = vrhi + 0.1
dc VM $&vmhi $&vrlo -5m
wrdata rank_median.dat v(vr2)

* small signal at vm: VR against the median gate, and the VR node's impedance
op
ac dec 20 1 100meg
wrdata rank_gain.dat v(vr2)
alter VM ac = 0
alter IVR ac = 1
ac dec 20 1 100meg
wrdata rank_impedance.dat v(vr2)
alter IVR ac = 0
alter VM ac = 1
noise v(vr2) VM dec 20 1 1meg
setplot previous
wrdata rank_noise.dat onoise_spectrum
.endc
.end
