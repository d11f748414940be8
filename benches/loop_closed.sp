baomedi loop gain from the closed loop, for a selector whose feedback net can't be opened
.include cells/baomedi.spice

* the selector runs throughout, so the bias generator delivers exactly ibias and its output resistance is out
.param ibias=0.5u

.subckt column src in
R1 src in 20k
C1 in 0 2p
.ends

* the median's preamplifier sees VIN - VOUT, so with T = VOUT/VIN at its input pin the loop gain is
* T/(1 - T); an input equal to the median is driven with it, since its preamplifier shares the loop
.subckt closed vdd vgen en out pin a=0.9 b=1.2 c=1.5 ac_a=0 ac_b=1 ac_c=0
VA a 0 dc {a} ac {ac_a}
VB b 0 dc {b} ac {ac_b}
VC c 0 dc {c} ac {ac_c}
X1 a in1 column
X2 b pin column
X3 c in3 column
IB vgen ib {ibias}
XDUT vdd 0 in1 pin in3 out ib en baomedi
.ends

VDD vdd 0 {vdd}
VGEN vgen 0 {vdd}
VEN en0 0 {vdd}
REN en0 en 1k

* one median input, two equal, three equal, both ends of the range, as the opened loop's states
X1 vdd vgen en o1 p1 closed a=0.9 b=1.2 c=1.5
X2 vdd vgen en o2 p2 closed a=1.2 b=1.2 c=1.5 ac_a=1
X3 vdd vgen en o3 p3 closed a=1.2 b=1.2 c=1.2 ac_a=1 ac_c=1
X4 vdd vgen en o4 p4 closed a=0.7 b=0.75 c=0.8
X5 vdd vgen en o5 p5 closed a=1.6 b=1.65 c=1.7

.control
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
if void
  quit 1
end

ac dec 40 1 100meg
let pmin = 360
let a0min = 1000
let fumin = 1e12
let k = 0
while k < 5
  let n = k + 1
  let h = v(o$&n)/v(p$&n)
  let t = h/(1 - h)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fu$&n = missing
  let ph$&n = missing
  let a0$&n = missing
  meas ac fu$&n when tdb=0
  meas ac ph$&n find tph at=fu$&n
  meas ac a0$&n find tdb at=1
  if fu$&n = missing
    echo "error: the loop gain of state $&n never crosses 0 dB, so it has no phase margin"
    quit 1
  end
  if ph$&n = missing or a0$&n = missing
    echo "error: the phase or the dc loop gain of state $&n was not measured"
    quit 1
  end
  let unity = fu$&n
  let pm = 180 + ph$&n
  let gain = a0$&n
  echo "state $&n: unity gain $&unity Hz, phase margin $&pm deg, dc loop gain $&gain dB"
  if pm lt pmin
    let pmin = pm
  end
  if gain lt a0min
    let a0min = gain
  end
  if unity lt fumin
    let fumin = unity
  end
  let k = k + 1
end
echo "pm_deg = $&pmin"
echo "loop_gain_db = $&a0min"
echo "unity_gain_hz = $&fumin"
quit 0
.endc
.end
