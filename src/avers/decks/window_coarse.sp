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
let avers_width = abs(avers_hi - avers_lo)
let avers_max = avers_width / ${edge_points}
let avers_stop = (avers_hi + avers_lo + avers_width) / 2 + ${tail_widths} * avers_width + ${settle}
* The supply current settles only after the input edge has ended, so the run never stops before that
if avers_stop lt ${input_settled}
let avers_stop = ${input_settled}
end
${measured}
