* AVERS leakage: sky130_fd_sc_hd__lpflow_isobufsrc_4 at tt_025C_1v80
* sky130.lib.spice section tt, its includes named by absolute path
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1

.include "MODELS/continuous/parameters_fet_tt.spice"
.include "MODELS/continuous/parameters_res_nom.spice"
.include "MODELS/continuous/parameters_cap_nom.spice"

* Include the model files
.include "MODELS/continuous/models_global.spice"
.include "MODELS/continuous/models_fet.spice"
.include "MODELS/continuous/models_bjt.spice"
.include "MODELS/continuous/models_diodes.spice"
.include "MODELS/continuous/models_resistors.spice"
.include "MODELS/continuous/models_capacitors.spice"

* Legacy discrete models (RF, vpp caps, SONOS, and SRAM)
.include "MODELS/corners/tt.spice"
.include "MODELS/corners/tt/specialized_cells.spice"
.include "MODELS/rescap/res_typical__cap_typical.spice"
.include "MODELS/rescap/res_typical__cap_typical__lin.spice"
.include "../../extracted/sky130_fd_sc_hd__lpflow_isobufsrc_4.spice"
.option gmin=1e-15 
.temp 25

* RAILS
VRAIL_VGND VGND 0 0
VRAIL_VNB VNB 0 0
VRAIL_VPB VPB 0 1.8
VRAIL_VPWR VPWR 0 1.8

* INPUTS
VPIN_A A 0 pwl(0 0 1e-12 0 2e-12 0 3e-12 0)
VPIN_SLEEP SLEEP 0 pwl(0 0 1e-12 0 2e-12 0 3e-12 0)

* LOADS
CLOAD_X X 0 0

XDUT A SLEEP VGND VNB VPB VPWR X sky130_fd_sc_hd__lpflow_isobufsrc_4
BTEMP avers_temp 0 V=temper
BTIME avers_time 0 V=time

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
rusage netloadtime
rusage netpreptime
rusage netparsetime
* step 0: leakage in state !A&!SLEEP
alter VRAIL_VGND = 0
alter VRAIL_VNB = 0
alter VRAIL_VPB = 1.8
alter VRAIL_VPWR = 1.8
alter @VPIN_A[pwl] = [ 0 0 1e-12 0 2e-12 0 3e-12 0 ]
alter @VPIN_SLEEP[pwl] = [ 0 0 1e-12 0 2e-12 0 3e-12 0 ]
option temp=25
op
let avers_temp_run = mean(v(avers_temp))
let avers_v_VGND = mean(v(VGND))
let avers_v_VNB = mean(v(VNB))
let avers_v_VPB = mean(v(VPB))
let avers_v_VPWR = mean(v(VPWR))
let avers_i_VGND = i(VRAIL_VGND)
let avers_i_VNB = i(VRAIL_VNB)
let avers_i_VPB = i(VRAIL_VPB)
let avers_i_VPWR = i(VRAIL_VPWR)
let avers_i_A = i(VPIN_A)
let avers_i_SLEEP = i(VPIN_SLEEP)
let avers_n_0 = mean(v(A))
let avers_n_1 = mean(v(SLEEP))
let avers_n_2 = mean(v(VGND))
let avers_n_3 = mean(v(VNB))
let avers_n_4 = mean(v(VPB))
let avers_n_5 = mean(v(VPWR))
let avers_n_6 = mean(v(X))
let avers_n_7 = mean(v(xdut.a_27_297#))
let avers_n_8 = mean(v(xdut.a_419_21#))
echo "AVERS kind=leakage step=0 temp=$&avers_temp_run v_VGND=$&avers_v_VGND v_VNB=$&avers_v_VNB v_VPB=$&avers_v_VPB v_VPWR=$&avers_v_VPWR i_VGND=$&avers_i_VGND i_VNB=$&avers_i_VNB i_VPB=$&avers_i_VPB i_VPWR=$&avers_i_VPWR i_A=$&avers_i_A i_SLEEP=$&avers_i_SLEEP n_0=$&avers_n_0 n_1=$&avers_n_1 n_2=$&avers_n_2 n_3=$&avers_n_3 n_4=$&avers_n_4 n_5=$&avers_n_5 n_6=$&avers_n_6 n_7=$&avers_n_7 n_8=$&avers_n_8"

* Plots are dropped because ngspice slows with every plot it holds
destroy all


* step 1: leakage in state !A&SLEEP
alter VRAIL_VGND = 0
alter VRAIL_VNB = 0
alter VRAIL_VPB = 1.8
alter VRAIL_VPWR = 1.8
alter @VPIN_A[pwl] = [ 0 0 1e-12 0 2e-12 0 3e-12 0 ]
alter @VPIN_SLEEP[pwl] = [ 0 1.8 1e-12 1.8 2e-12 1.8 3e-12 1.8 ]
option temp=25
op
let avers_temp_run = mean(v(avers_temp))
let avers_v_VGND = mean(v(VGND))
let avers_v_VNB = mean(v(VNB))
let avers_v_VPB = mean(v(VPB))
let avers_v_VPWR = mean(v(VPWR))
let avers_i_VGND = i(VRAIL_VGND)
let avers_i_VNB = i(VRAIL_VNB)
let avers_i_VPB = i(VRAIL_VPB)
let avers_i_VPWR = i(VRAIL_VPWR)
let avers_i_A = i(VPIN_A)
let avers_i_SLEEP = i(VPIN_SLEEP)
let avers_n_0 = mean(v(A))
let avers_n_1 = mean(v(SLEEP))
let avers_n_2 = mean(v(VGND))
let avers_n_3 = mean(v(VNB))
let avers_n_4 = mean(v(VPB))
let avers_n_5 = mean(v(VPWR))
let avers_n_6 = mean(v(X))
let avers_n_7 = mean(v(xdut.a_27_297#))
let avers_n_8 = mean(v(xdut.a_419_21#))
echo "AVERS kind=leakage step=1 temp=$&avers_temp_run v_VGND=$&avers_v_VGND v_VNB=$&avers_v_VNB v_VPB=$&avers_v_VPB v_VPWR=$&avers_v_VPWR i_VGND=$&avers_i_VGND i_VNB=$&avers_i_VNB i_VPB=$&avers_i_VPB i_VPWR=$&avers_i_VPWR i_A=$&avers_i_A i_SLEEP=$&avers_i_SLEEP n_0=$&avers_n_0 n_1=$&avers_n_1 n_2=$&avers_n_2 n_3=$&avers_n_3 n_4=$&avers_n_4 n_5=$&avers_n_5 n_6=$&avers_n_6 n_7=$&avers_n_7 n_8=$&avers_n_8"

* Plots are dropped because ngspice slows with every plot it holds
destroy all


* step 2: leakage in state A&!SLEEP
alter VRAIL_VGND = 0
alter VRAIL_VNB = 0
alter VRAIL_VPB = 1.8
alter VRAIL_VPWR = 1.8
alter @VPIN_A[pwl] = [ 0 1.8 1e-12 1.8 2e-12 1.8 3e-12 1.8 ]
alter @VPIN_SLEEP[pwl] = [ 0 0 1e-12 0 2e-12 0 3e-12 0 ]
option temp=25
op
let avers_temp_run = mean(v(avers_temp))
let avers_v_VGND = mean(v(VGND))
let avers_v_VNB = mean(v(VNB))
let avers_v_VPB = mean(v(VPB))
let avers_v_VPWR = mean(v(VPWR))
let avers_i_VGND = i(VRAIL_VGND)
let avers_i_VNB = i(VRAIL_VNB)
let avers_i_VPB = i(VRAIL_VPB)
let avers_i_VPWR = i(VRAIL_VPWR)
let avers_i_A = i(VPIN_A)
let avers_i_SLEEP = i(VPIN_SLEEP)
let avers_n_0 = mean(v(A))
let avers_n_1 = mean(v(SLEEP))
let avers_n_2 = mean(v(VGND))
let avers_n_3 = mean(v(VNB))
let avers_n_4 = mean(v(VPB))
let avers_n_5 = mean(v(VPWR))
let avers_n_6 = mean(v(X))
let avers_n_7 = mean(v(xdut.a_27_297#))
let avers_n_8 = mean(v(xdut.a_419_21#))
echo "AVERS kind=leakage step=2 temp=$&avers_temp_run v_VGND=$&avers_v_VGND v_VNB=$&avers_v_VNB v_VPB=$&avers_v_VPB v_VPWR=$&avers_v_VPWR i_VGND=$&avers_i_VGND i_VNB=$&avers_i_VNB i_VPB=$&avers_i_VPB i_VPWR=$&avers_i_VPWR i_A=$&avers_i_A i_SLEEP=$&avers_i_SLEEP n_0=$&avers_n_0 n_1=$&avers_n_1 n_2=$&avers_n_2 n_3=$&avers_n_3 n_4=$&avers_n_4 n_5=$&avers_n_5 n_6=$&avers_n_6 n_7=$&avers_n_7 n_8=$&avers_n_8"

* Plots are dropped because ngspice slows with every plot it holds
destroy all


* step 3: leakage in state A&SLEEP
alter VRAIL_VGND = 0
alter VRAIL_VNB = 0
alter VRAIL_VPB = 1.8
alter VRAIL_VPWR = 1.8
alter @VPIN_A[pwl] = [ 0 1.8 1e-12 1.8 2e-12 1.8 3e-12 1.8 ]
alter @VPIN_SLEEP[pwl] = [ 0 1.8 1e-12 1.8 2e-12 1.8 3e-12 1.8 ]
option temp=25
op
let avers_temp_run = mean(v(avers_temp))
let avers_v_VGND = mean(v(VGND))
let avers_v_VNB = mean(v(VNB))
let avers_v_VPB = mean(v(VPB))
let avers_v_VPWR = mean(v(VPWR))
let avers_i_VGND = i(VRAIL_VGND)
let avers_i_VNB = i(VRAIL_VNB)
let avers_i_VPB = i(VRAIL_VPB)
let avers_i_VPWR = i(VRAIL_VPWR)
let avers_i_A = i(VPIN_A)
let avers_i_SLEEP = i(VPIN_SLEEP)
let avers_n_0 = mean(v(A))
let avers_n_1 = mean(v(SLEEP))
let avers_n_2 = mean(v(VGND))
let avers_n_3 = mean(v(VNB))
let avers_n_4 = mean(v(VPB))
let avers_n_5 = mean(v(VPWR))
let avers_n_6 = mean(v(X))
let avers_n_7 = mean(v(xdut.a_27_297#))
let avers_n_8 = mean(v(xdut.a_419_21#))
echo "AVERS kind=leakage step=3 temp=$&avers_temp_run v_VGND=$&avers_v_VGND v_VNB=$&avers_v_VNB v_VPB=$&avers_v_VPB v_VPWR=$&avers_v_VPWR i_VGND=$&avers_i_VGND i_VNB=$&avers_i_VNB i_VPB=$&avers_i_VPB i_VPWR=$&avers_i_VPWR i_A=$&avers_i_A i_SLEEP=$&avers_i_SLEEP n_0=$&avers_n_0 n_1=$&avers_n_1 n_2=$&avers_n_2 n_3=$&avers_n_3 n_4=$&avers_n_4 n_5=$&avers_n_5 n_6=$&avers_n_6 n_7=$&avers_n_7 n_8=$&avers_n_8"

* Plots are dropped because ngspice slows with every plot it holds
destroy all


rusage time
quit
.endc
.end
