baomedi settling to 2 mV of the median after 1 V input steps, both edges
.include cells/baomedi.spice
.include benches/fixture.sp

* inputs step at 12 us and back at 26 us; each case is a run of its own
.param a0=0.7 a1=0.7 b0=0.72 b1=1.68 c0=1.7 c1=1.7
VA a 0 pwl(0 {a0} 12u {a0} 12.005u {a1} 26u {a1} 26.005u {a0})
VB b 0 pwl(0 {b0} 12u {b0} 12.005u {b1} 26u {b1} 26.005u {b0})
VC c 0 pwl(0 {c0} 12u {c0} 12.005u {c1} 26u {c1} 26.005u {c0})
X1 a in1 column
X2 b in2 column
X3 c in3 column
XDUT vdd 0 in1 in2 in3 out ib en baomedi

.control
* 1: median input, 0.96 V, the most that keeps the inputs 20 mV apart in range
* 2: all three inputs together
* 3, 4: a saturated preamplifier takes over, 100 mV from the old output, and its mirror
* 5 to 8: a non-median input lands 20 mV and 50 mV from the old output, and mirrors
* 9, 10: an input leaves the lower clamp for a 20 mV landing near the top, and its mirror
compose ca0 values 0.7 0.7 1.6 0.8 1.66 1.6 0.74 0.8 0.7 1.7
compose ca1 values 0.7 1.66 1.6 0.8 1.66 1.6 0.74 0.8 1.7 0.7
compose cb0 values 0.72 0.72 1.7 0.7 1.68 1.65 0.72 0.75 1.66 0.74
compose cb1 values 1.68 1.68 1.7 0.7 1.68 1.65 0.72 0.75 1.66 0.74
compose cc0 values 1.7 0.74 1.7 0.7 1.7 1.7 0.7 0.7 1.68 0.72
compose cc1 values 1.7 1.7 0.7 1.7 0.7 0.7 1.7 1.7 1.68 0.72
compose before values 0.72 0.72 1.7 0.7 1.68 1.65 0.72 0.75 1.66 0.74
compose after values 1.68 1.68 1.6 0.8 1.66 1.6 0.74 0.8 1.68 0.72

* time from each edge to the last exit from the 2 mV band; a case still outside at the window end takes the window
let worst = 0
let static = 0
let k = 0
while k < 10
  let n = k + 1
  let p = ca0[k]
  alterparam a0 = $&p
  let p = ca1[k]
  alterparam a1 = $&p
  let p = cb0[k]
  alterparam b0 = $&p
  let p = cb1[k]
  alterparam b1 = $&p
  let p = cc0[k]
  alterparam c0 = $&p
  let p = cc1[k]
  alterparam c1 = $&p
  reset
  tran 20n 40u
  let runworst = 0
  let runstatic = 0
  foreach edge 1 2
    if $edge eq 1
      let ts = 12u
      let target = const.after[const.k]
    else
      let ts = 26u
      let target = const.before[const.k]
    end
    let tw = ts + 13.9u
    let err = abs(v(out) - target)
    meas tran ef find err at=$&tw
    if ef gt 0.002
      let t = 13.9u
    else
      meas tran tx when err=0.002 cross=last from=$&ts to=$&tw
      let t = tx - ts
    end
    if t gt runworst
      let runworst = t
    end
    if ef gt runstatic
      let runstatic = ef
    end
    echo "case $&n edge $edge: $&t s, static error $&ef V"
  end
  setplot const
  if tran1.runworst gt worst
    let worst = tran1.runworst
  end
  if tran1.runstatic gt static
    let static = tran1.runstatic
  end
  destroy tran1
  let k = k + 1
end
let settle_us = 1e6*worst
let static_error_mv = 1000*static
echo "settle_us = $&settle_us"
echo "static_error_mv = $&static_error_mv"
.endc
.end
