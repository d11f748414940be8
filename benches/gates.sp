baomedi gate-oxide voltage of every rail-driven device, both EN states, outside CI
.include cells/baomedi.spice

.param enable=1
VDD vdd 0 {vdd}
VEN en 0 {enable*vdd}
* exactly 0.5 uA from the generator while EN is high; its 100 MOhm output resistance only while EN is low
IB vdd ib {enable*0.5u}
SRB vdd ib vdd en generator_off
.model generator_off sw vt=1 ron=100meg roff=1e16
VA a 0 0.9
VB b 0 1.2
VC c 0 1.5
XDUT vdd 0 a b c out ib en baomedi

.control
set nmos = ( xe.xmn1 xe.xmn2 xb.xms xb.xmp1 xb.xmp2 xb.xmp3 xb.xmp6 xb.xmp7 xb.xmp8 xf.xmp )
set nmos = ( $nmos xc.xp1.xmp1 xc.xp1.xmp7 xc.xp1.xmp8 xc.xp1.xcl.xmp9 )
set nmos = ( $nmos xc.xp2.xmp1 xc.xp2.xmp7 xc.xp2.xmp8 xc.xp2.xcl.xmp9 )
set nmos = ( $nmos xc.xp3.xmp1 xc.xp3.xmp7 xc.xp3.xmp8 xc.xp3.xcl.xmp9 )
set nmos = ( $nmos xc.xr.xmp1 xc.xr.xmp2 xc.xr.xmp3 xc.xr.xmp4 xc.xr.xmp5 xc.xr.xmp6 xc.xr.xmp7 xc.xr.xmp8 )
set pmos = ( xe.xmp1 xe.xmp2 xb.xmp4 xb.xmp5 )
set pmos = ( $pmos xc.xp1.xcl.xmp2 xc.xp1.xmp3 xc.xp1.xmp4 xc.xp1.xmp5 xc.xp1.xmp6 )
set pmos = ( $pmos xc.xp2.xcl.xmp2 xc.xp2.xmp3 xc.xp2.xmp4 xc.xp2.xmp5 xc.xp2.xmp6 )
set pmos = ( $pmos xc.xp3.xcl.xmp2 xc.xp3.xmp3 xc.xp3.xmp4 xc.xp3.xmp5 xc.xp3.xmp6 )

* largest of |VGS| and |VGD| over the enable inverters, the series switch and the park switches
let worst = 0
foreach state 1 0
  alterparam enable = $state
  reset
  op
  let oxide = 0
  foreach device $nmos
    let vgs = abs(@n.xdut.{$device}.nsg13_hv_nmos[vgs])
    let vgd = abs(@n.xdut.{$device}.nsg13_hv_nmos[vgs] - @n.xdut.{$device}.nsg13_hv_nmos[vds])
    if vgs gt oxide
      let oxide = vgs
    end
    if vgd gt oxide
      let oxide = vgd
    end
  end
  foreach device $pmos
    let vgs = abs(@n.xdut.{$device}.nsg13_hv_pmos[vgs])
    let vgd = abs(@n.xdut.{$device}.nsg13_hv_pmos[vgs] - @n.xdut.{$device}.nsg13_hv_pmos[vds])
    if vgs gt oxide
      let oxide = vgs
    end
    if vgd gt oxide
      let oxide = vgd
    end
  end
  echo "EN $state: largest gate-oxide voltage $&oxide V"
  setplot const
  if op1.oxide gt worst
    let worst = op1.oxide
  end
  destroy op1
end
echo "gate_oxide_max_v = $&worst"
.endc
.end
