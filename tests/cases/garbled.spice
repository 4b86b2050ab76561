* Inverter whose pull-down line lost its model and sizes

.subckt garbled A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 Y A VGND
.ends
