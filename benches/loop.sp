baomedi loop gain, voltage injected in series between VOUT and VFB
.include cells/baomedi.spice

.subckt column src in
R1 src in 20k
C1 in 0 2p
.ends

* the top level, opened at the feedback net, with current probes for the pole frequencies
.subckt opened vdd vgen en out fb vr a=0.9 b=1.2 c=1.5 step=0
VA a 0 pwl(0 {a} 200n {a} 205n {a + step})
VB b 0 {b}
VC c 0 {c}
X1 a in1 column
X2 b in2 column
X3 c in3 column
IB vgen ib 0.5u
RB vgen ib 100meg
XE vdd 0 en pd pd_b baomedi_enable
XB vdd 0 ib nb nbf ncas pb pcas pd pd_b baomedi_bias
XC vdd 0 in1 in2 in3 fb vr nb nbf ncas pb pcas pd pd_b baomedi_core
XF vdd 0 vr out nb pd baomedi_follower
XCS out 0 cap_cmim w=18.26u l=18.26u
VINJ fb out dc 0 ac 1
IVR 0 vr dc 0 ac 0
.ends

VDD vdd 0 {vdd}
VGEN vgen 0 {vdd}
VEN en0 0 {vdd}
REN en0 en 1k
* state 1 is written out at the top level, so that its inner nodes keep their schematic names on an extracted core
VA1 a1 0 0.9
VB1 b1 0 1.2
VC1 c1 0 1.5
XLA1 a1 in11 column
XLB1 b1 in21 column
XLC1 c1 in31 column
IB1 vgen ib1 0.5u
RB1 vgen ib1 100meg
XE1 vdd 0 en pd1 pdb1 baomedi_enable
XB1 vdd 0 ib1 nb1 nbf1 ncas1 pb1 pcas1 pd1 pdb1 baomedi_bias
XC1 vdd 0 in11 in21 in31 f1 r1 nb1 nbf1 ncas1 pb1 pcas1 pd1 pdb1 baomedi_core
XF1 vdd 0 r1 o1 nb1 pd1 baomedi_follower
XCS1 o1 0 cap_cmim w=18.26u l=18.26u
VINJ1 f1 o1 dc 0 ac 1
IVR1 0 r1 dc 0 ac 0

* one median input, two equal, three equal, both ends of the range
* in the transient, input a of states 2 and 3 steps 0.3 V into the lower and the upper clamp
X2 vdd vgen en o2 f2 r2 opened a=1.2 b=1.2 c=1.5 step=-0.3
X3 vdd vgen en o3 f3 r3 opened a=1.2 b=1.2 c=1.2 step=0.3
X4 vdd vgen en o4 f4 r4 opened a=0.7 b=0.75 c=0.8
X5 vdd vgen en o5 f5 r5 opened a=1.6 b=1.65 c=1.7

.control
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

* clamp steps
tran 10n 2u
let lower = v(x2.xc.v1) - v(r2)
let upper = v(x3.xc.v1) - v(r3)
meas tran lower0 find lower at=190n
meas tran lowerend find lower at=2u
meas tran lowerpeak min lower from=200n to=2u
meas tran upper0 find upper at=190n
meas tran upperend find upper at=2u
meas tran upperpeak max upper from=200n to=2u
meas tran out2 find v(o2) at=2u
meas tran out3 find v(o3) at=2u
if abs(out2 - 1.2) gt 0.01 or abs(out3 - 1.2) gt 0.01
  echo "error: a clamp step moved the output off the median, so its overshoot means nothing"
  quit 1
end
let lower_clamp_overshoot_pct = 100*(lowerend - lowerpeak)/(lower0 - lowerend)
let upper_clamp_overshoot_pct = 100*(upperpeak - upperend)/(upperend - upper0)
echo "lower_clamp_overshoot_pct = $&lower_clamp_overshoot_pct"
echo "upper_clamp_overshoot_pct = $&upper_clamp_overshoot_pct"

* loop gain with the voltage injection
ac dec 40 1 100meg
let pmin = 360
let a0min = 1000
let fumin = 1e12
let fmir = 1e12
let k = 0
while k < 5
  let n = k + 1
  let t = -v(o$&n)/v(f$&n)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tdb=0
  meas ac ph find tph at=fu
  meas ac a0 find tdb at=1
  let pm = 180 + ph
  echo "state $&n: unity gain $&fu Hz, phase margin $&pm deg, dc loop gain $&a0 dB"
  if pm lt pmin
    let pmin = pm
  end
  if a0 lt a0min
    let a0min = a0
  end
  if fu lt fumin
    let fumin = fu
  end
  let k = k + 1
end
echo "pm_deg = $&pmin"
echo "loop_gain_db = $&a0min"
echo "unity_gain_hz = $&fumin"
let hmir = db(v(xc1.xp2.d1)/v(f1))
meas ac hmir0 find hmir at=10
let lmir = hmir0 - 3
meas ac mirror_pole_hz when hmir=lmir
let hvr = db(v(r1)/v(xc1.v2))
meas ac hvr0 find hvr at=10
let lvr = hvr0 - 3
meas ac vr_pole_hz when hvr=lvr

* follower pole, current driven into VR with the loop closed
alter @ivr1[acmag]=1
alter @vinj1[acmag]=0
ac dec 40 1 100meg
let hout = db(v(o1)/v(r1))
meas ac hout0 find hout at=10
let lout = hout0 - 3
meas ac vout_pole_hz when hout=lout

* lower clamp loop, preamplifier 1 of state 1
* V1 follows VRL through the clamp with unity feedback, so the loop gain is h/(1 - h) with h = V1/VRL
* that holds only while the input pair is fully switched, as in state 1 with its input 0.3 V below the output
let hclamp = v(xc1.v1)/v(xc1.vrl)
let tclamp = hclamp/(1 - hclamp)
let tclampdb = db(tclamp)
let tclampph = 180/pi*cph(tclamp)
meas ac lower_clamp_unity_hz when tclampdb=0
meas ac clampph find tclampph at=lower_clamp_unity_hz
let lower_clamp_pm_deg = 180 + clampph
echo "lower_clamp_pm_deg = $&lower_clamp_pm_deg"
.endc
.end
