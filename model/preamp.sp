baomedi model block bench: the preamplifier alone
* Preamplifier 1 of the core as drawn (the netlist that signoff gives: extracted, or the schematic), with its
* C1 and clamps, its output V1 held by VK and loaded by its rank-pair gate. VR comes from a source, so the
* rank stage's own reference followers make the clamp gates and follow VR as in the loop. INN (VFB) sits at
* the output level L, as VFB = VOUT in the loop, and INP at L + vd. Inputs 2 and 3 lie 0.5 V below and above
* L, so preamplifiers 2 and 3 sit at their clamps, as the two that are not the median do in the loop.
* ICD draws a current from the lower clamp's mirror gate CD, IZ drives one into Z1, the top of the zero
* resistor under C1, and ITP one into the input pair's tail TP1; each is off outside its own runs.
* The model bench sets level, vr (the VR at which the follower puts VOUT at level) and uk (the median
* pair's distance from VR) after this deck; the last .param wins. On a flat (extracted) core it joins the
* names of the inner probes below xc with underscores, as the extraction names those nets.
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
ICD xc.xp1.xcl.cd 0 dc 0 ac 0
IZ 0 xc.z1 dc 0 ac 0
ITP 0 tp1 dc 0 ac 0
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
let vkrest = v(xc.v1)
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

* the lower clamp's mirror gate CD against u, at vd = 0
dc VK $&op1.ulo $&op1.uhi 5m
let cd = v(xc.xp1.xcl.cd)
wrdata preamp_mirror_gate.dat cd

* the mirror's law: CD and the output current against a current drawn from CD, with the output 0.1 V above
* the median's place, where the clamp pair leaves CD to its diode alone
setplot const
let x = op1.vkrest + 0.1
alter VK dc = $&x
dc ICD 0 200n 0.25n
let cd = v(xc.xp1.xcl.cd)
wrdata preamp_mirror.dat cd i(vk)
alter ICD dc = 0
alter VK dc = $&op1.vkrest

* the zero resistor, from a current into Z1 with C1 open at dc
dc IZ 0 100n 10n
wrdata preamp_zero.dat v(xc.z1)
alter IZ dc = 0

* the tail against INP, INN at the level
let lo = op1.level - 1
let hi = op1.level + 1
dc VINP $&lo $&hi 5m
wrdata preamp_tail.dat v(tp1)

* the folding sink: a current driven into the tail with INP 1 V low, until the INP half takes its whole sink
* and the output current stops falling
setplot const
let x = op1.level - 1
alter VINP dc = $&x
dc ITP 0 300n 1n
wrdata preamp_sink.dat i(vk)
alter ITP dc = 0
alter VINP dc = $&op1.level

* small signal at the median's output level: the transconductances from INP and from INN, the output
* admittance, and the clamps' current per volt of VR, each as the current into VK; beside them what INP
* puts into VFB and the mirror's gate, what INN and the tails put into VFB, and what VK puts into Z1 and CD
ac dec 20 1 100meg
wrdata preamp_gm_inp.dat i(vk)
let d1 = v(xc.xp1.d1)
wrdata preamp_input.dat i(vinn) v(tp1) d1
alter VINP ac = 0
alter VINN ac = 1
ac dec 20 1 100meg
wrdata preamp_gm_inn.dat i(vk)
wrdata preamp_feedback.dat i(vinn) v(tp1) v(tp2) v(tp3)
alter VINN ac = 0
alter VK ac = 1
ac dec 20 1 100meg
wrdata preamp_admittance.dat i(vk)
let cd = v(xc.xp1.xcl.cd)
wrdata preamp_output_ac.dat v(xc.z1) cd
alter VK ac = 0
alter VR ac = 1
ac dec 20 1 100meg
wrdata preamp_reference.dat i(vk)
alter VR ac = 0

* the mirror gate's own capacitance, from a current drawn from CD
alter ICD ac = 1
ac dec 20 1 100meg
let cd = v(xc.xp1.xcl.cd)
wrdata preamp_mirror_ac.dat cd
alter ICD ac = 0

* the tail's capacitance, and its share to each input and to CD, from a current into TP1
alter ITP ac = 1
ac dec 20 1 100meg
let cd = v(xc.xp1.xcl.cd)
wrdata preamp_tail_ac.dat v(tp1) i(vinp) i(vinn) cd
alter ITP ac = 0
alter VINP ac = 1

* the output current's noise referred to INP through the transconductance
noise v(hk) VINP dec 20 1 1meg
setplot previous
wrdata preamp_noise.dat inoise_spectrum
.endc
.end
