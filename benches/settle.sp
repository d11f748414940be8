baomedi settling to 2 mV of the median after 1 V input steps, both edges
.include cells/baomedi.spice
.include benches/fixture.sp

* plain Newton fails on every case's operating point, and gmin stepping starts from zero anyway,
* so go straight to it and save the itl1 iterations
.option noopiter

* inputs step at 2 us, from the operating point, and back at 16 us; each case is a run of its own
.param a0=0.7 a1=0.7 b0=0.72 b1=1.68 c0=1.7 c1=1.7
VA a 0 pwl(0 {a0} 2u {a0} 2.005u {a1} 16u {a1} 16.005u {a0})
VB b 0 pwl(0 {b0} 2u {b0} 2.005u {b1} 16u {b1} 16.005u {b0})
VC c 0 pwl(0 {c0} 2u {c0} 2.005u {c1} 16u {c1} 16.005u {c0})
X1 a in1 column
X2 b in2 column
X3 c in3 column
XDUT vdd 0 in1 in2 in3 out ib en baomedi

* clamp probes: copies of each preamplifier's clamps on copies of its output and references
* the copies draw nothing from the selector, and their currents are the clamp currents into V1 to V3
EGU gu 0 xdut.xc.gu 0 1
EP pp 0 xdut.p 0 1
EVRL vrl 0 xdut.xc.vrl 0 1
ENB nb 0 xdut.nb 0 1
EPD pd 0 xdut.pd 0 1
EPDB pdb 0 xdut.pd_b 0 1
EK1 k1 0 xdut.xc.v1 0 1
EK2 k2 0 xdut.xc.v2 0 1
EK3 k3 0 xdut.xc.v3 0 1
VU1 k1 u1 0
VU2 k2 u2 0
VU3 k3 u3 0
VL1 k1 l1 0
VL2 k2 l2 0
VL3 k3 l3 0
XU1 vdd 0 u1 gu pp baomedi_upper_clamp
XU2 vdd 0 u2 gu pp baomedi_upper_clamp
XU3 vdd 0 u3 gu pp baomedi_upper_clamp
XL1 vdd 0 l1 vrl nb pd pdb baomedi_lower_clamp
XL2 vdd 0 l2 vrl nb pd pdb baomedi_lower_clamp
XL3 vdd 0 l3 vrl nb pd pdb baomedi_lower_clamp

.control
save v(out) v(a) v(b) v(c) i(vu1) i(vu2) i(vu3) i(vl1) i(vl2) i(vl3)

* 1: median input, 0.96 V, the most that keeps the inputs 20 mV apart in range
* 2: all three inputs together
* 3, 4: a saturated preamplifier takes over, 100 mV from the old output, and its mirror
* 5 to 8: the old median leaves and another input lands 20 mV and 50 mV away, and mirrors
* 9, 10: the old median leaves and the input at the upper clamp lands 20 mV away, and its mirror
* 11 to 18: VIN1 leaves the lower clamp and lands 1, 2.2, 2.5, 3, 4, 5, 6 and 10 mV above the old output
* 19 to 26: VIN1 leaves the upper clamp and lands the same distances below
* 27, 28: a 0.5 V hand-over landing 5 mV from 1.2 V, both directions, printed as a record beside the row
compose ca0 values 0.7 0.7 1.6 0.8 1.66 1.6 0.74 0.8 0.7 1.7
compose ca1 values 0.7 1.66 1.6 0.8 1.66 1.6 0.74 0.8 1.7 0.7
compose cb0 values 0.72 0.72 1.7 0.7 1.68 1.65 0.72 0.75 1.66 0.74
compose cb1 values 1.68 1.68 1.7 0.7 1.68 1.65 0.72 0.75 1.66 0.74
compose cc0 values 1.7 0.74 1.7 0.7 1.7 1.7 0.7 0.7 1.68 0.72
compose cc1 values 1.7 1.7 0.7 1.7 0.7 0.7 1.7 1.7 1.68 0.72
compose landing values 0.001 0.0022 0.0025 0.003 0.004 0.005 0.006 0.01
let cases = 28
let ra0 = vector(cases)
let ra1 = vector(cases)
let rb0 = vector(cases)
let rb1 = vector(cases)
let rc0 = vector(cases)
let rc1 = vector(cases)
let k = 0
while k < 10
  let ra0[k] = ca0[k]
  let ra1[k] = ca1[k]
  let rb0[k] = cb0[k]
  let rb1[k] = cb1[k]
  let rc0[k] = cc0[k]
  let rc1[k] = cc1[k]
  let k = k + 1
end
let j = 0
while j < 8
  let k = 10 + j
  let ra0[k] = 0.7
  let ra1[k] = 1.69 + landing[j]
  let rb0[k] = 1.69
  let rb1[k] = 1.69
  let rc0[k] = 1.7
  let rc1[k] = 1.7
  let k = 18 + j
  let ra0[k] = 1.7
  let ra1[k] = 0.71 - landing[j]
  let rb0[k] = 0.71
  let rb1[k] = 0.71
  let rc0[k] = 0.7
  let rc1[k] = 0.7
  let j = j + 1
end
let ra0[26] = 0.7
let ra1[26] = 1.205
let rb0[26] = 1.2
let rb1[26] = 1.2
let rc0[26] = 1.21
let rc1[26] = 1.21
let ra0[27] = 1.7
let ra1[27] = 1.195
let rb0[27] = 1.2
let rb1[27] = 1.2
let rc0[27] = 1.19
let rc1[27] = 1.19

* time from each edge to the last exit from the 2 mV band; a case still outside at the window end takes the window
* the 1 mV landings still crawl inside the band at the window end, so their error stays out of the static figure
let worst = 0
let static = 0
let record = 0
let upper = 0
let lower = 0
let k = 0
while k < cases
  let n = k + 1
  let p = ra0[k]
  alterparam a0 = $&p
  let p = ra1[k]
  alterparam a1 = $&p
  let p = rb0[k]
  alterparam b0 = $&p
  let p = rb1[k]
  alterparam b1 = $&p
  let p = rc0[k]
  alterparam c0 = $&p
  let p = rc1[k]
  alterparam c1 = $&p
  reset
  tran 20n 30u
  let runworst = 0
  let runstatic = 0
  let runupper = 0
  let runlower = 0
  foreach edge 1 2
    if $edge eq 1
      let ts = 2u
    else
      let ts = 16u
    end
    let tw = ts + 13.9u
    let tq = ts - 0.1u

    * median of the three sources after the edge, and the preamplifier that carries it
    meas tran va find v(a) at=$&tw
    meas tran vb find v(b) at=$&tw
    meas tran vc find v(c) at=$&tw
    let target = va + vb + vc - max(va, max(vb, vc)) - min(va, min(vb, vc))
    let err = abs(v(out) - target)
    meas tran ef find err at=$&tw
    meas tran epeak max err from=$&ts to=$&tw
    if ef gt 0.002
      let t = 13.9u
    else
      if epeak gt 0.002
        meas tran tx when err=0.002 cross=last from=$&ts to=$&tw
        let t = tx - ts
      else
        let t = 0
      end
    end
    if t gt runworst
      let runworst = t
    end
    if ef gt runstatic
      let runstatic = ef
    end

    * clamp currents of the median preamplifier, settled before this edge
    meas tran qa find v(a) at=$&tq
    meas tran qb find v(b) at=$&tq
    meas tran qc find v(c) at=$&tq
    let qm = qa + qb + qc - max(qa, max(qb, qc)) - min(qa, min(qb, qc))
    if abs(qm - qa) lt 1u
      let m = 1
    else
      if abs(qm - qb) lt 1u
        let m = 2
      else
        let m = 3
      end
    end
    meas tran iu find i(vu$&m) at=$&tq
    meas tran il find i(vl$&m) at=$&tq
    if abs(iu) gt runupper
      let runupper = abs(iu)
    end
    if abs(il) gt runlower
      let runlower = abs(il)
    end
    let epeak_mv = 1000*epeak
    let ef_mv = 1000*ef
    let iu_na = 1e9*abs(iu)
    let il_na = 1e9*abs(il)
    echo "case $&n edge $edge: $&t s, peak error $&epeak_mv mV, static error $&ef_mv mV, clamp current at the median before the edge: upper $&iu_na nA, lower $&il_na nA"
  end
  setplot const
  if tran1.runupper gt upper
    let upper = tran1.runupper
  end
  if tran1.runlower gt lower
    let lower = tran1.runlower
  end
  if n gt 26
    if tran1.runworst gt record
      let record = tran1.runworst
    end
  else
    if tran1.runworst gt worst
      let worst = tran1.runworst
    end
    if tran1.runstatic gt static and n ne 11 and n ne 19
      let static = tran1.runstatic
    end
  end
  destroy tran1
  let k = k + 1
end
let settle_us = 1e6*worst
let static_error_mv = 1000*static
let midrange_handover_us = 1e6*record
let upper_clamp_na = 1e9*upper
let lower_clamp_na = 1e9*lower
echo "settle_us = $&settle_us"
echo "static_error_mv = $&static_error_mv"
echo "midrange_handover_us = $&midrange_handover_us"
echo "upper_clamp_na = $&upper_clamp_na"
echo "lower_clamp_na = $&lower_clamp_na"
.endc
.end
