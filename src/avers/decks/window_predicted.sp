* Window extrapolated from the edge times of ${neighbours}
set avers_window = predicted
let avers_lo = ${lower_time}
let avers_hi = ${upper_time}
${window_stop}

* A prediction whose run would take more than ${max_points} time steps is taken as failed
let avers_ok = 0
if (avers_lo gt 0) and (avers_hi gt 0) and (avers_width gt 0) and (avers_stop le ${max_points} * avers_max)
${measured}
if avers_ok eq 0
echo "${timing_mark} thrown-away"
end
end

* A prediction that leaves too few points on the edge, or too short a tail, is run again from a coarse run
if avers_ok eq 0
destroy all
${fallback}
end
