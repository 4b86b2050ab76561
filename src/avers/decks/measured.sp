set avers_run_stop = "$$&avers_stop"
set avers_run_max = "$$&avers_max"
rusage trantime
${run}
rusage trantime

* Edge times, and whether the run holds enough points on the edge and a settled tail
let avers_mlo = -1
let avers_mhi = -1
meas tran avers_mlo when v(${output_node})=${lower_level} ${output_edge}=last
meas tran avers_mhi when v(${output_node})=${upper_level} ${output_edge}=last
let avers_mwidth = abs(avers_mhi - avers_mlo)
let avers_mend = (avers_mhi + avers_mlo + avers_mwidth) / 2
let avers_on_edge = (time ge avers_mend - avers_mwidth) and (time le avers_mend)
let avers_samples = length(time) * mean(avers_on_edge)
let avers_tail = vecmax(time) - avers_mend
let avers_ok = (avers_mlo gt 0) and (avers_mhi gt 0) and (avers_samples gt ${samples} - 0.5) and (avers_tail ge 2 * avers_mwidth + ${settle})
