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

* A run with too few points on its edge, or too short a tail, runs once more from its own edge times
if (avers_ok eq 0) and (avers_mlo gt 0) and (avers_mhi gt 0)
echo "${timing_mark} thrown-away"
set avers_rerun_lo = "$$&avers_mlo"
set avers_rerun_hi = "$$&avers_mhi"
destroy all
let avers_lo = $$avers_rerun_lo
let avers_hi = $$avers_rerun_hi
${window_stop}
${measured}
end
