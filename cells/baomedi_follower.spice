* baomedi_follower
.subckt baomedi_follower VDD VSS VR VOUT NB PD

* follower in an isolated p-well tied to VOUT, L=0.6u for 3.3 V on the gate
XMF VDD VR VOUT VOUT sg13_hv_nmos w=20u l=0.6u ng=2
XISO VSS VDD VOUT isolbox w=12u l=12u

* sink, eight nmos units
XMS VOUT NB VSS VSS sg13_hv_nmos w=12u l=6u ng=8

* park
XMP VOUT PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
.ends
