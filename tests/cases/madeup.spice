* Made-up cells for discovery tests, with the kit's port and model names

.subckt series2 A B VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt parallel2 A B VGND VNB VPB VPWR Y
XP1 VPWR A mid VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 mid B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* NAND2 whose second input carries a sleep pin name
.subckt sleepnand A SLEEP VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Y SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 mid SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* Inverter with one extra port that reaches no device
.subckt strayport A FOO VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* Pull-up gated by B and pull-down by A, so Y floats for A=0 B=1
.subckt floating A B VGND VNB VPB VPWR Y
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* Cross-coupled NAND2 pair (set/reset latch), Q stage first
.subckt srlatch S_B R_B VGND VNB VPB VPWR Q QB
XP1 Q S_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 Q S_B m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 m1 QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 QB R_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP4 QB Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN3 QB R_B m2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 m2 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* The same latch with the QB stage first
.subckt srlatch_swapped S_B R_B VGND VNB VPB VPWR Q QB
XP3 QB R_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP4 QB Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN3 QB R_B m2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 m2 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Q S_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 Q S_B m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 m1 QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* Transmission gate from port A to port Y
.subckt passgate A EN EN_B VGND VNB VPB VPWR Y
XN1 A EN Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 A EN_B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

* NAND2 with both sleep pin names
.subckt twosleep SLEEP SLEEP_B VGND VNB VPB VPWR Y
XP1 Y SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Y SLEEP_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 Y SLEEP mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 mid SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* Inverter pair whose PMOS bodies sit in two nwell ports
.subckt twowells A VGND VNB VPB VPB2 VPWR Y Z
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 Z A VPWR VPB2 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN2 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* Inverter pulled up from both VPWR and KAPWR
.subckt tworails A KAPWR VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* Input A gates one inverter on VPWR and one on KAPWR
.subckt splitinput A KAPWR VGND VNB VPB VPWR Y Z
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 Z A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN2 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* Pull-down as a bridge, which no series/parallel step reduces
.subckt bridge A B C D E VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 n1 C n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 n1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 n2 E VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* Inverter on Y with a second branch through node m: Y stays static CMOS, but for A=0 B=1 the path
* VPWR-XP2-m-XN2-VGND has every transistor ON
.subckt hiddenshort A B VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 m A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN2 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 Y A m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* D latch transparent while GATE_N is low: the kit's latch with the two enable phases swapped
.subckt dlatch_low D GATE_N VGND VNB VPB VPWR Q
XP1 en_b GATE_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN1 en_b GATE_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 en en_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN2 en en_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 d1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XP4 store en d1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN3 d2 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 store en_b d2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP5 f1 back VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP6 store en_b f1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN5 f2 back VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XN6 store en f2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP7 back store VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN7 back store VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP8 Q store VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN8 Q store VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* The same latch with its output taken from the loop's other node, so Q is the inverse of D while transparent
.subckt dlatch_inverting D GATE_N VGND VNB VPB VPWR Q
XP1 en_b GATE_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN1 en_b GATE_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 en en_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN2 en en_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 d1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XP4 store en d1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN3 d2 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 store en_b d2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP5 f1 back VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP6 store en_b f1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN5 f2 back VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XN6 store en f2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP7 back store VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN7 back store VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP8 Q back VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN8 Q back VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* Two set/reset loops side by side
.subckt twoloops S_B R_B VGND VNB VPB VPWR Q QB P PB
XP1 Q S_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 Q S_B m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 m1 QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 QB R_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP4 QB Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN3 QB R_B m2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 m2 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP5 P S_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP6 P PB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN5 P S_B m3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN6 m3 PB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP7 PB R_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP8 PB P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN7 PB R_B m4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN8 m4 P VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* Inverter with an NMOS from Y to a net that goes nowhere, so that NMOS lies on no supply-to-ground path
.subckt deadend A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y A stub VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
