baomedi hand-over time against landing, 1 mV to 50 mV, near the top, the bottom and the middle of the range, outside CI
.include cells/baomedi.spice
.include benches/fixture.sp

* VIN2 holds the old median beside VIN3, and VIN1 steps at 10 us to become the new median
.param start=0.7 land=1.69 held=1.689 far=1.7
VA a 0 pwl(0 {start} 10u {start} 10.005u {land})
VB b 0 {held}
VC c 0 {far}
X1 a in1 column
X2 b in2 column
X3 c in3 column
XDUT vdd 0 in1 in2 in3 out ib en baomedi

.param fine=0
.csparam fine={fine}

.control
set width=200
set nobreak

* fine=1 (signoff sim ... --at fine=1) sweeps 2.2 mV to 10 mV in 0.5 mV steps instead
if fine > 0
  compose landing start=0.0022 stop=0.01001 step=0.0005
else
  compose landing values 0.001 0.002 0.003 0.004 0.005 0.006 0.008 0.01 0.015 0.02 0.03 0.05
end

* cases in column order: VIN1 from case_start to case_level, VIN2 the landing below case_level on a rise
* and above it on a fall
compose case_start values 0.7 1.7 0.7 1.7
compose case_level values 1.69 0.71 1.2 1.2
* compose reads "1 -1" as one difference, so the direction is a 0/1 flag
compose case_rise values 1 0 1 0
compose case_far values 1.7 0.7 1.21 1.19

* time from the edge to the last exit from the 2 mV band, as the settling row measures it
* a case that never leaves the band takes zero, and one still outside at the window end takes the window
let landings = length(landing)
let times = vector(length(case_level)*landings)
let peaks = vector(length(case_level)*landings)
let worst = -1
let c = 0
foreach name top_rise bottom_fall middle_rise middle_fall
  let j = 0
  while j < landings
    let n = c*landings + j
    let vstart = case_start[c]
    let vland = case_level[c]
    let vheld = case_level[c] + (1 - 2*case_rise[c])*landing[j]
    let vfar = case_far[c]
    alterparam start = $&vstart
    alterparam land = $&vland
    alterparam held = $&vheld
    alterparam far = $&vfar
    compose after values $&vland $&vheld $&vfar
    let target = after[0] + after[1] + after[2] - vecmax(after) - vecmin(after)
    let dmv = 1000*landing[j]
    set dmv = "$&dmv"
    reset
    save out
    tran 20n 40u
    let err = abs(v(out) - const.target)
    meas tran ef find err at=39.9u
    meas tran pk max err from=10u to=39.9u
    if ef gt 0.002
      let t = 29.9u
      echo "$name landing $dmv mV: still outside the band at 39.9 us, takes the window"
    else
      if pk gt 0.002
        meas tran tx when err=0.002 cross=last from=10u to=39.9u
        let t = tx - 10u
      else
        let t = 0
        echo "$name landing $dmv mV: never leaves the band"
      end
    end
    setplot const
    let times[n] = tran1.t
    let peaks[n] = tran1.pk
    let time_us = 1e6*tran1.t
    let peak_mv = 1000*tran1.pk
    echo "$name landing $dmv mV: $&time_us us, peak error $&peak_mv mV"
    if tran1.t gt worst
      let worst = tran1.t
      set worst_case = "$name"
      set worst_landing = "$dmv"
    end
    destroy tran1
    let j = j + 1
  end
  let c = c + 1
end

let landing_mv = 1000*landing
let last = landings - 1
let top_rise_us = 1e6*times[0,$&last]
let top_rise_mv = 1000*peaks[0,$&last]
let first = landings
let last = 2*landings - 1
let bottom_fall_us = 1e6*times[$&first,$&last]
let bottom_fall_mv = 1000*peaks[$&first,$&last]
let first = 2*landings
let last = 3*landings - 1
let middle_rise_us = 1e6*times[$&first,$&last]
let middle_rise_mv = 1000*peaks[$&first,$&last]
let first = 3*landings
let last = 4*landings - 1
let middle_fall_us = 1e6*times[$&first,$&last]
let middle_fall_mv = 1000*peaks[$&first,$&last]
print landing_mv top_rise_us bottom_fall_us middle_rise_us middle_fall_us > handover.dat
print landing_mv top_rise_mv bottom_fall_mv middle_rise_mv middle_fall_mv > handover_peak.dat

let handover_worst_us = 1e6*worst
echo "handover_worst_us = $&handover_worst_us"
echo "slowest hand-over: $worst_case, landing $worst_landing mV"
.endc
.end
