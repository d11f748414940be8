baomedi model block bench: the preamplifier alone
* Preamplifier 1 of the core as drawn (the netlist that signoff gives: extracted, or the schematic), with its
* C1 and clamps, its output V1 held by VK and loaded by its rank-pair gate. VR comes from a source, so the
* rank stage's own reference followers make the clamp gates and follow VR as in the loop. INN (VFB) sits at
* the output level L, as VFB = VOUT in the loop, and INP at L + vd. Inputs 2 and 3 lie 0.5 V below and above
* L, so preamplifiers 2 and 3 sit at their clamps, as the two that are not the median do in the loop.
* The model bench sets level, vr (the VR at which the follower puts VOUT at level) and uk (the median
* pair's distance from VR) after this deck; the last .param wins.
.include cells/baomedi.spice
.include benches/fixture.sp

.param level=1.2 vr=1.85 uk=0 vd=0
XE vdd 0 en pd pd_b baomedi_enable
XB vdd 0 ib nb nbf ncas pb pcas pd pd_b baomedi_bias
XC vdd 0 inp in2 in3 inn vr nb nbf ncas pb pcas pd pd_b p tp1 tp2 tp3 baomedi_core
* the top level's estimated loads and well junctions, VOUT's share tied down
XW 0 vr 0 nb nbf ncas pb pcas p tp1 tp2 tp3 vdd pd pd_b ib en baomedi_loads
VINN inn 0 dc {level} ac 0
VINP inp 0 dc {level+vd} ac 1
VIN2 in2 0 {level-0.5}
VIN3 in3 0 {level+0.5}
VR vr 0 dc {vr} ac 0
VK xc.v1 0 dc {vr+uk} ac 0
* the output current as a voltage, for .noise
HK hk 0 VK 1

.control
set wr_singlescale
set wr_vecnames
op
let vrlevel = v(vr)
let ulo = v(vr) - 0.45
let uhi = v(vr) + 0.5525
let level = v(inn)
print v(p) v(gu) v(vrl) v(vr)

* static: the output current into VK against VK - VR, one table for each input difference vd
setplot const
let j = 0
set vds = ( -1 -0.5 -0.2 -0.1 -0.05 -0.02 -0.01 -0.005 -0.003 -0.002 -0.001 -0.0005 -0.00025 0 0.00025 0.0005 0.001 0.002 0.003 0.005 0.01 0.02 0.05 0.1 0.2 0.5 1 )
foreach vd $vds
  setplot const
  let x = op1.level + $vd
  alter VINP dc = $&x
  set file = "preamp_static_$&j"
  let j = j + 1
  dc VK $&op1.ulo $&op1.uhi 5m
  wrdata {$file}.dat v(inp) v(inn) i(vk)
end
alter VINP dc = $&op1.level

* small signal at the median's output level: the transconductances from INP and from INN, the output
* admittance, and the clamps' current per volt of VR, each as the current into VK
ac dec 20 1 100meg
wrdata preamp_gm_inp.dat i(vk)
alter VINP ac = 0
alter VINN ac = 1
ac dec 20 1 100meg
wrdata preamp_gm_inn.dat i(vk)
alter VINN ac = 0
alter VK ac = 1
ac dec 20 1 100meg
wrdata preamp_admittance.dat i(vk)
alter VK ac = 0
alter VR ac = 1
ac dec 20 1 100meg
wrdata preamp_reference.dat i(vk)
alter VR ac = 0
alter VINP ac = 1

* the output current's noise referred to INP through the transconductance
noise v(hk) VINP dec 20 1 1meg
setplot previous
wrdata preamp_noise.dat inoise_spectrum
.endc
.end
