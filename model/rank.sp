baomedi model block bench: the rank stage alone
* Two copies of the core as drawn, each with VR loaded by the follower, the sample capacitor and the top
* level's estimated loads, as in the loop; the rank stage's gates V1 to V3 (the preamplifiers' outputs) are
* held by sources, so the preamplifiers only feed those sources.
* Held copy: VR from a source, the three gates together at VR + u. The current that VR takes,
* J = I_SUM - 3 I_B(u), gives each pair's share I_B of its tail against u = V_k - VR; the references P, GU
* and VRL are read against VR.
* Free copy: the median gate at VM and the other two 0.25 V below and above it (about the preamplifiers'
* clamp levels); VR settles where the pairs put it. It gives VR against the median, the VR node's impedance
* and the stage's noise at VR.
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

* held copy
XC vdd 0 vin vin vin vin vr nb nbf ncas pb pcas pd pd_b p tp1 tp2 tp3 baomedi_core
XF vdd 0 vr vout nb pd baomedi_follower
XCS vout 0 cap_cmim w=18.26u l=18.26u
XW 0 vr vout nb nbf ncas pb pcas p tp1 tp2 tp3 baomedi_loads
VR vr 0 1.85
EG eg 0 vr 0 1
VU vg eg 0
VG1 xc.v1 vg 0
VG2 xc.v2 vg 0
VG3 xc.v3 vg 0

* free copy
XC2 vdd 0 vin vin vin vin vr2 nb nbf ncas pb pcas pd pd_b p2 tq1 tq2 tq3 baomedi_core
XF2 vdd 0 vr2 vout2 nb pd baomedi_follower
XCS2 vout2 0 cap_cmim w=18.26u l=18.26u
XW2 0 vr2 vout2 nb nbf ncas pb pcas p2 tq1 tq2 tq3 baomedi_loads
VM xc2.v1 0 dc {vm} ac 1
ELO elo 0 xc2.v1 0 1
VLO elo xc2.v2 0.25
EHI ehi 0 xc2.v1 0 1
VHI xc2.v3 ehi 0.25
IVR 0 vr2 dc 0 ac 0

* at ss_cold the held copy's sweep stopped at VR = 2.1 V and 2.2 V with a DC sweep point's default of 50
* Newton iterations, and runs through with more
.option itl2=1000

.control
set wr_singlescale
set wr_vecnames

* J against u, at VR from vrlo to vrhi
dc VU -0.45 0.5525 5m VR $&vrlo $&vrhi 0.1
wrdata rank_share.dat v(vr) i(vr)

* the clamp references against VR, swept down from vrhi (at ss_cold no operating point was found from scratch
* at vrlo with the gates at VR)
dc VR $&vrhi $&vrlo -10m
wrdata rank_references.dat v(p) v(xc.gu) v(xc.vrl)

* VR against the median gate, the others 0.25 V below and above it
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
