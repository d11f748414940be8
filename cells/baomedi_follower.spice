* baomedi_follower
.subckt baomedi_follower VDD VSS VR VOUT NB PD

* follower in an isolated p-well tied to VOUT
XMF VDD VR VOUT VOUT sg13_hv_nmos w=20u l=0.6u ng=2 $ well on VOUT keeps VGS near 0.6 V; L=0.6u for 3.3 V on the gate
XISO VOUT VDD VSS isolbox w=12u l=12u $ deep n-well ring on VDD around the follower

* sink
XMS VOUT NB VSS VSS sg13_hv_nmos w=12u l=6u ng=8 $ eight nmos units, 1 uA for the output pole

* park
XMP VOUT PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u $ rail-driven gate, 3.3 V length
.ends
