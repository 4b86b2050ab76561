* Window extrapolated from the edge times of ${neighbours}
set avers_window = predicted
let avers_lo = ${lower_time}
let avers_hi = ${upper_time}
let avers_width = abs(avers_hi - avers_lo)
let avers_max = avers_width / ${edge_points}
let avers_stop = (avers_hi + avers_lo + avers_width) / 2 + ${tail_widths} * avers_width + ${settle}
* The supply current settles only after the input edge has ended, so the run never stops before that
if avers_stop lt ${input_settled}
let avers_stop = ${input_settled}
end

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
