* Coarse run only to find the output edge, so the measured run can step at most 1/${edge_points} of it
set avers_window = ${window}
rusage trantime
tran ${coarse_step} ${coarse_stop} 0 ${coarse_max}
rusage trantime
echo "${timing_mark} coarse"
let avers_lo = -1
let avers_hi = -1
meas tran avers_lo when v(${output_node})=${lower_level} ${output_edge}=last
meas tran avers_hi when v(${output_node})=${upper_level} ${output_edge}=last
${window_stop}
${measured}

* A run with too few points on its edge, or too short a tail, runs again from its own edge times, at
* most twice. The second rerun steps at half of what its edge times give.
set avers_reruns = 0
repeat 2
if (avers_ok gt 0) or (avers_mlo le 0) or (avers_mhi le 0)
break
end
echo "${timing_mark} thrown-away"
set avers_rerun_lo = "$$&avers_mlo"
set avers_rerun_hi = "$$&avers_mhi"
let avers_rerun = $$avers_reruns + 1
set avers_reruns = "$$&avers_rerun"
destroy all
let avers_lo = $$avers_rerun_lo
let avers_hi = $$avers_rerun_hi
${window_stop}
let avers_max = avers_max / $$avers_reruns
set avers_run_max = "$$&avers_max"
${measured}
end
