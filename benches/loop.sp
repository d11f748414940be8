baomedi loop gain by the general method, voltage and current injected in turn between VOUT and VFB
.include cells/baomedi.spice

* the selector runs throughout, so the bias generator delivers exactly ibias and its output resistance is out
.param ibias=0.5u

.subckt column src in
R1 src in 20k
C1 in 0 2p
.ends

* the top level, opened at the feedback net, with current probes for the pole frequencies; it carries the
* top level's own estimated loads (baomedi_loads), so the loop is measured on the selector as it is built
.subckt opened vdd vgen en out fb vr a=0.9 b=1.2 c=1.5 step=0
VA a 0 pwl(0 {a} 200n {a} 205n {a + step})
VB b 0 {b}
VC c 0 {c}
X1 a in1 column
X2 b in2 column
X3 c in3 column
IB vgen ib {ibias}
XE vdd 0 en pd pd_b baomedi_enable
XB vdd 0 ib nb nbf ncas pb pcas pd pd_b baomedi_bias
XC vdd 0 in1 in2 in3 fb vr nb nbf ncas pb pcas pd pd_b p tp1 tp2 tp3 baomedi_core
XF vdd 0 vr out nb pd baomedi_follower
XW 0 vr out nb nbf ncas pb pcas p tp1 tp2 tp3 vdd pd pd_b ib en baomedi_loads
.ends

VDD vdd 0 {vdd}
VGEN vgen 0 {vdd}
VEN en0 0 {vdd}
REN en0 en 1k
* state 1 is written out at the top level, so that its inner nodes keep their schematic names on an extracted core
VA1 a1 0 0.9
VB1 b1 0 dc 1.2 ac 0
VC1 c1 0 1.5
XLA1 a1 in11 column
XLB1 b1 in21 column
XLC1 c1 in31 column
IB1 vgen ib1 {ibias}
XE1 vdd 0 en pd1 pdb1 baomedi_enable
XB1 vdd 0 ib1 nb1 nbf1 ncas1 pb1 pcas1 pd1 pdb1 baomedi_bias
XC1 vdd 0 in11 in21 in31 f1 r1 nb1 nbf1 ncas1 pb1 pcas1 pd1 pdb1 pw1 tp11 tp21 tp31 baomedi_core
XF1 vdd 0 r1 o1 nb1 pd1 baomedi_follower
XW1 0 r1 o1 nb1 nbf1 ncas1 pb1 pcas1 pw1 tp11 tp21 tp31 vdd pd1 pdb1 ib1 en baomedi_loads
VINJ1 f1 o1 dc 0 ac 1
IINJ1 0 o1 dc 0 ac 0
IVR1 0 r1 dc 0 ac 0

* one median input, two equal, three equal, both ends of the range
* in the transient, input a of states 2 and 3 steps 0.3 V into the lower and the upper clamp
X2 vdd vgen en o2 f2 r2 opened a=1.2 b=1.2 c=1.5 step=-0.3
X3 vdd vgen en o3 f3 r3 opened a=1.2 b=1.2 c=1.2 step=0.3
X4 vdd vgen en o4 f4 r4 opened a=0.7 b=0.75 c=0.8
X5 vdd vgen en o5 f5 r5 opened a=1.6 b=1.65 c=1.7

* injection at the break of each state: the voltage in series, the current into the follower's side
VINJ2 f2 o2 dc 0 ac 1
IINJ2 0 o2 dc 0 ac 0
VINJ3 f3 o3 dc 0 ac 1
IINJ3 0 o3 dc 0 ac 0
VINJ4 f4 o4 dc 0 ac 1
IINJ4 0 o4 dc 0 ac 0
VINJ5 f5 o5 dc 0 ac 1
IINJ5 0 o5 dc 0 ac 0

* clamp probes: copies of the median preamplifier's clamps in states 1, 4 and 5, on copies of its output and references
* the copies draw nothing from the selectors, and their currents are the clamp currents into V2
EK1 k1 0 xc1.v2 0 1
EU1 gu1 0 xc1.gu 0 1
EP1 p1 0 pw1 0 1
EL1 vrl1 0 xc1.vrl 0 1
EN1 nbc1 0 nb1 0 1
EPD pdc 0 pd1 0 1
EPB pdbc 0 pdb1 0 1
VU1 k1 u1 0
VL1 k1 l1 0
XU1 vdd 0 u1 gu1 p1 baomedi_upper_clamp
XL1 vdd 0 l1 vrl1 nbc1 pdc pdbc baomedi_lower_clamp
EK4 k4 0 x4.xc.v2 0 1
EU4 gu4 0 x4.xc.gu 0 1
EP4 p4 0 x4.p 0 1
EL4 vrl4 0 x4.xc.vrl 0 1
EN4 nb4 0 x4.nb 0 1
VU4 k4 u4 0
VL4 k4 l4 0
XU4 vdd 0 u4 gu4 p4 baomedi_upper_clamp
XL4 vdd 0 l4 vrl4 nb4 pdc pdbc baomedi_lower_clamp
EK5 k5 0 x5.xc.v2 0 1
EU5 gu5 0 x5.xc.gu 0 1
EP5 p5 0 x5.p 0 1
EL5 vrl5 0 x5.xc.vrl 0 1
EN5 nb5 0 x5.nb 0 1
VU5 k5 u5 0
VL5 k5 l5 0
XU5 vdd 0 u5 gu5 p5 baomedi_upper_clamp
XL5 vdd 0 l5 vrl5 nb5 pdc pdbc baomedi_lower_clamp

.control
* a failed meas keeps its old value, or leaves no vector on its first use
* so every meas is preset to this value, which no result can take, and checked before any figure is printed
let missing = 1e30

op
let void = 0
compose median values 1.2 1.2 1.2 0.75 1.65
let k = 0
while k < 5
  let n = k + 1
  let m = median[k]
  let vo = v(o$&n)
  echo "state $&n: op output $&vo V against median $&m V"
  if abs(vo - m) gt 0.01
    echo "error: state $&n settled off the median, so its loop gain means nothing"
    let void = 1
  end
  let k = k + 1
end

* a state off the median stops the run before any figure is printed, so the rows fail instead of passing on a meaningless margin
if void
  quit 1
end

* clamp currents into the median output, with the median at 1.2 V, 0.75 V and 1.65 V
let upper_clamp_na = 1e9*max(abs(i(vu1)), max(abs(i(vu4)), abs(i(vu5))))
let lower_clamp_na = 1e9*max(abs(i(vl1)), max(abs(i(vl4)), abs(i(vl5))))
echo "upper_clamp_na = $&upper_clamp_na"
echo "lower_clamp_na = $&lower_clamp_na"

* clamp steps
tran 10n 2u
let lower = v(x2.xc.v1) - v(r2)
let upper = v(x3.xc.v1) - v(r3)
foreach name lower0 lowerend lowerpeak upper0 upperend upperpeak out2 out3
  let $name = missing
end
meas tran lower0 find lower at=190n
meas tran lowerend find lower at=2u
meas tran lowerpeak min lower from=200n to=2u
meas tran upper0 find upper at=190n
meas tran upperend find upper at=2u
meas tran upperpeak max upper from=200n to=2u
meas tran out2 find v(o2) at=2u
meas tran out3 find v(o3) at=2u
foreach name lower0 lowerend lowerpeak upper0 upperend upperpeak out2 out3
  if $name = missing
    echo "error: meas $name of the clamp steps failed, so the overshoot is unknown"
    quit 1
  end
end
if abs(out2 - 1.2) gt 0.01 or abs(out3 - 1.2) gt 0.01
  echo "error: a clamp step moved the output off the median, so its overshoot means nothing"
  quit 1
end
let overshoot = 100*(lowerend - lowerpeak)/(lower0 - lowerend)
set lower_clamp_overshoot_pct = "$&overshoot"
let overshoot = 100*(upperpeak - upperend)/(upperend - upper0)
set upper_clamp_overshoot_pct = "$&overshoot"

* loop gain, general method
* Tv comes from the voltage injection and Ti from the current injection at the same break, and
* T = (Tv Ti - 1)/(Tv + Ti + 2); Tv alone is printed beside it, since it holds only while the follower's
* output impedance is small against the feedback net's load
ac dec 40 1 100meg
let k = 0
while k < 5
  let n = k + 1
  let tv$&n = -v(o$&n)/v(f$&n)
  let k = k + 1
end
set voltage_plot = $curplot
foreach n 1 2 3 4 5
  alter vinj$n acmag = 0
  alter iinj$n acmag = 1
end
ac dec 40 1 100meg
let pmin = 360
let pvmin = 360
let a0min = 1000
let fumin = 1e12
let k = 0
while k < 5
  let n = k + 1
  let tv = {$voltage_plot}.tv$&n
  let ti = -1/i(vinj$&n) - 1
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let tvdb = db(tv)
  let tvph = 180/pi*cph(tv)
  let fu$&n = missing
  let ph$&n = missing
  let a0$&n = missing
  let fv$&n = missing
  let pv$&n = missing
  meas ac fu$&n when tdb=0
  meas ac ph$&n find tph at=fu$&n
  meas ac a0$&n find tdb at=1
  meas ac fv$&n when tvdb=0
  meas ac pv$&n find tvph at=fv$&n
  if fu$&n = missing or fv$&n = missing
    echo "error: the loop gain of state $&n never crosses 0 dB, so it has no phase margin"
    quit 1
  end
  if ph$&n = missing or a0$&n = missing or pv$&n = missing
    echo "error: the phase or the dc loop gain of state $&n was not measured"
    quit 1
  end
  let unity = fu$&n
  let pm = 180 + ph$&n
  let pmv = 180 + pv$&n
  let gain = a0$&n
  echo "state $&n: unity gain $&unity Hz, phase margin $&pm deg, voltage injection alone $&pmv deg, dc loop gain $&gain dB"
  if pm lt pmin
    let pmin = pm
  end
  if pmv lt pvmin
    let pvmin = pmv
  end
  if gain lt a0min
    let a0min = gain
  end
  if unity lt fumin
    let fumin = unity
  end
  let k = k + 1
end
set pm_deg = "$&pmin"
set pm_voltage_deg = "$&pvmin"
set loop_gain_db = "$&a0min"
set unity_gain_hz = "$&fumin"
foreach n 1 2 3 4 5
  alter iinj$n acmag = 0
end

* mirror pole of state 1
setplot $voltage_plot
let hmir = db(v(xc1.xp2.d1)/v(f1))
foreach name hmir0 mirror_pole
  let $name = missing
end
meas ac hmir0 find hmir at=10
let lmir = hmir0 - 3
meas ac mirror_pole when hmir=lmir
foreach name hmir0 mirror_pole
  if $name = missing
    echo "error: meas $name failed, so the pole is unknown"
    quit 1
  end
end
set mirror_pole_hz = "$&mirror_pole"

* VR pole of state 1, with the loop closed and the median input driven
* VR couples into the feedback net, which the injection drives apart from VOUT, so the opened loop would
* show that coupling as a zero in V_R/V_2; closed, VOUT follows VR and the coupling is bootstrapped as in use
alter @vinj1[acmag]=0
alter @vb1[acmag]=1
ac dec 40 1 1g
let hvr = db(v(r1)/v(xc1.v2))
foreach name hvr0 vr_pole
  let $name = missing
end
meas ac hvr0 find hvr at=10
let lvr = hvr0 - 3
meas ac vr_pole when hvr=lvr
foreach name hvr0 vr_pole
  if $name = missing
    echo "error: meas $name failed, so the pole is unknown"
    quit 1
  end
end
set vr_pole_hz = "$&vr_pole"
alter @vb1[acmag]=0

* follower pole, current driven into VR with the loop closed
alter @ivr1[acmag]=1
alter @vinj1[acmag]=0
ac dec 40 1 100meg
let hout = db(v(o1)/v(r1))
foreach name hout0 vout_pole
  let $name = missing
end
meas ac hout0 find hout at=10
let lout = hout0 - 3
meas ac vout_pole when hout=lout

* lower clamp loop, preamplifier 1 of state 1
* V1 follows VRL through the clamp with unity feedback, so the loop gain is h/(1 - h) with h = V1/VRL
* that holds only while the input pair is fully switched, as in state 1 with its input 0.3 V below the output
let hclamp = v(xc1.v1)/v(xc1.vrl)
let tclamp = hclamp/(1 - hclamp)
let tclampdb = db(tclamp)
let tclampph = 180/pi*cph(tclamp)
foreach name clamp_unity clampph
  let $name = missing
end
meas ac clamp_unity when tclampdb=0
meas ac clampph find tclampph at=clamp_unity
foreach name hout0 vout_pole clamp_unity clampph
  if $name = missing
    echo "error: meas $name failed, so the follower pole or the lower clamp margin is unknown"
    quit 1
  end
end
set vout_pole_hz = "$&vout_pole"
set lower_clamp_unity_hz = "$&clamp_unity"
let margin = 180 + clampph
set lower_clamp_pm_deg = "$&margin"

* figures, printed only once every meas above has passed
echo "lower_clamp_overshoot_pct = $lower_clamp_overshoot_pct"
echo "upper_clamp_overshoot_pct = $upper_clamp_overshoot_pct"
echo "pm_deg = $pm_deg"
echo "pm_voltage_deg = $pm_voltage_deg"
echo "loop_gain_db = $loop_gain_db"
echo "unity_gain_hz = $unity_gain_hz"
echo "mirror_pole_hz = $mirror_pole_hz"
echo "vr_pole_hz = $vr_pole_hz"
echo "vout_pole_hz = $vout_pole_hz"
echo "lower_clamp_unity_hz = $lower_clamp_unity_hz"
echo "lower_clamp_pm_deg = $lower_clamp_pm_deg"
.endc
.end
