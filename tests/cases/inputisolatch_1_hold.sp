* sky130_fd_sc_hd__lpflow_inputisolatch_1 holding its stored bit by nodesets alone
.lib "${models}" tt
.include "${netlist}"
.option gmin=1e-15
.temp 25

${sources}
.nodeset v(xdut.a_629_21#)=${iq} v(xdut.a_476_47#)=${iq_n}

XDUT D SLEEP_B VGND VNB VPB VPWR Q sky130_fd_sc_hd__lpflow_inputisolatch_1
.op
.end
