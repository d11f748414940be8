baomedi model block bench: the rank stage alone, held
* One copy of the core as drawn, with VR loaded by the follower, the sample capacitor and the top level's
* estimated loads, as in the loop. VR is held by a source, and the rank stage's gates V1 to V3 (the
* preamplifiers' outputs) are held together at VR + u, so the preamplifiers only feed those sources.
* The current that VR takes, J = I_SUM - 3 I_B(u), gives each pair's share I_B of its tail against
* u = V_k - VR; the references P, GU and VRL are read against VR. model/rank_free.sp is the same stage with
* VR free.
* The model bench sets vrlo and vrhi (the VR at which the follower puts VOUT 0.1 V beyond the input range)
* and vq (the VR at the quiet median, where the lanes V1 to V3 are driven in turn in AC) after this deck; the
* last .param wins.
.include cells/baomedi.spice
.include benches/fixture.sp

.param vrlo=1.2 vrhi=2.5 vq=1.85
.csparam vrlo={vrlo}
.csparam vrhi={vrhi}
XE vdd 0 en pd pd_b baomedi_enable
XB vdd 0 ib nb nbf ncas pb pcas pd pd_b baomedi_bias
VIN vin 0 1.2

XC vdd 0 vin vin vin vin vr nb nbf ncas pb pcas pd pd_b p tp1 tp2 tp3 baomedi_core
XF vdd 0 vr vout nb pd baomedi_follower
XW 0 vr vout nb nbf ncas pb pcas p tp1 tp2 tp3 vdd pd pd_b ib en baomedi_loads
VR vr 0 {vq}
EG eg 0 vr 0 1
VU vg eg 0
VG1 xc.v1 vg dc 0 ac 0
VG2 xc.v2 vg dc 0 ac 0
VG3 xc.v3 vg dc 0 ac 0

* at ss_cold this sweep stopped at VR = 2.2 V with a DC sweep point's default of 50 Newton iterations, and
* runs through with more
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

* the lanes' couplings: V1, then V2, driven with the others held, and the current into the others
op
alter VG1 ac = 1
ac dec 20 1 100meg
wrdata rank_lanes_1.dat i(vg2) i(vg3)
alter VG1 ac = 0
alter VG2 ac = 1
ac dec 20 1 100meg
wrdata rank_lanes_2.dat i(vg1) i(vg3)
alter VG2 ac = 0
.endc
.end
