* Extracted sky130_fd_sc_hd__lpflow_clkinvkapwr_2 with X0 widened from 0.42 um to 0.5 um
.subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A KAPWR VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.5 l=0.15
X1 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X2 KAPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15
X3 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0588 ps=0.7 w=0.42 l=0.15
X4 KAPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
C0 KAPWR A 0.04346f
C1 KAPWR VPB 0.01225f
C2 VPWR VGND 0.00417f
C3 VGND Y 0.12373f
C4 VGND A 0.07386f
C5 VGND VPB 0.005f
C6 KAPWR VGND 0.0386f
C7 VPWR Y 0.05344f
C8 VPWR A 0.02578f
C9 VPWR VPB 0.04052f
C10 VPWR KAPWR 0.26198f
C11 Y A 0.23318f
C12 Y VPB 0.01902f
C13 KAPWR Y 0.27766f
C14 A VPB 0.10832f
C15 VPWR VNB 0.19928f
C16 VGND VNB 0.29232f
C17 KAPWR VNB 0.04443f
C18 Y VNB 0.10927f
C19 A VNB 0.29103f
C20 VPB VNB 0.42757f
.ends
