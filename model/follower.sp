baomedi model block bench: the follower alone, with the sample capacitor
* VR from a source; VOUT carries the 0.5 pF sample capacitor and the top level's estimated loads.
* The model bench sets vr (the VR at which VOUT sits at the quiet median) after this deck; the last .param wins.
.include cells/baomedi_enable.spice
.include cells/baomedi_bias.spice
.include cells/baomedi_follower.spice
.include cells/baomedi.spice
.include benches/fixture.sp

.param vr=1.85
XE vdd 0 en pd pd_b baomedi_enable
XB vdd 0 ib nb nbf ncas pb pcas pd pd_b baomedi_bias
XF vdd 0 vr vout nb pd baomedi_follower
XW 0 vr vout nb nbf ncas pb pcas vdd vdd vdd vdd vdd pd pd_b ib en baomedi_loads
VR vr 0 dc {vr} ac 1
* a current into VOUT, off but for the output's own run
IO 0 vout dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
dc VR 0.9 2.9 2m
wrdata follower_dc.dat v(vout)
op
ac dec 20 1 100meg
wrdata follower_ac.dat v(vout)
alter VR ac = 0
alter IO ac = 1
ac dec 20 1 100meg
wrdata follower_output.dat v(vout)
alter IO ac = 0
alter VR ac = 1
noise v(vout) VR dec 20 1 1meg
setplot previous
wrdata follower_noise.dat onoise_spectrum
.endc
.end
