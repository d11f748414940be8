* baomedi_follower
.subckt baomedi_follower VDD VSS VR VOUT NB PD

* follower in the kit's isolbox, its p-well tied to VOUT
* the isolbox's junctions are in the top level's loads, because signoff's LVS reads no isolbox and Magic
* extracts none; XMF's body matches VOUT only inside the isolated well, so LVS still checks the well
XMF VDD VR VOUT VOUT sg13_hv_nmos w=20u l=0.6u ng=4 $ well on VOUT keeps VGS near 0.6 V; L=0.6u for 3.3 V on the gate

* sink
XMS VOUT NB VSS VSS sg13_hv_nmos w=12u l=6u ng=8 $ eight nmos units, 1 uA for the output pole

* park
XMP VOUT PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u $ rail-driven gate, 3.3 V length

* sample capacitor over the devices
XCS VOUT VSS cap_cmim w=13.6u l=24.51u $ 0.5 pF, as the 18.26 um square, on the widest plate between the rails
.ends
