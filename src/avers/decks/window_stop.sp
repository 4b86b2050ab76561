let avers_width = abs(avers_hi - avers_lo)
let avers_max = avers_width / ${edge_points}
let avers_stop = (avers_hi + avers_lo + avers_width) / 2 + ${tail_widths} * avers_width + ${settle}
* The supply current settles only after the input edge has ended, so the run never stops before that
if avers_stop lt ${input_settled}
let avers_stop = ${input_settled}
end
