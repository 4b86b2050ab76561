* Made-up subcircuits with devices that AVERS does not read

.subckt bare_resistor A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R1 Y VGND 10k
.ends

.subckt called_resistor A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XR1 Y VGND sky130_fd_pr__res_generic_po w=0.48 l=45
.ends

.subckt three_net_transistor A VGND VNB VPB VPWR Y
XN1 Y A VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt other_model A VGND VNB VPB VPWR Y
XN1 Y A VGND VNB nokit_nfet w=0.65 l=0.15
.ends
