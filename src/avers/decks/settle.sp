* An internal node can still draw supply current after the edge, so the run is made twice as long past
* the edge's start until it has settled. The power at its end is the mean over its last ${tail_share} from
* ${window_start} s, because the trapezoidal method rings in source currents. The run has settled when that
* power held as long again, or the second half of the run past the edge's start, adds at most ${settled}
* of the energy moved, or when that power is at most ${relaxed} of its peak. The second half is needed by
* a node charged by subthreshold current, whose current falls only as 1/t.
set avers_extended = 0
repeat ${extensions}
let avers_supply = ${supply_power}
let avers_moved = integ(abs(avers_supply) * (time ge ${window_start}))
let avers_limit = ${settled} * avers_moved[length(avers_moved) - 1]
let avers_from = $$avers_run_stop - ${tail_share} * ($$avers_run_stop - ${window_start})
let avers_recent = integ(avers_supply * (time ge avers_from))
let avers_last = abs(avers_recent[length(avers_recent) - 1])
let avers_half = integ(avers_supply * (time ge ($$avers_run_stop + ${edge_start}) / 2))
let avers_peak = vecmax(abs(avers_supply) * (time ge ${window_start}))
if (avers_last le ${tail_share} * avers_limit) or (abs(avers_half[length(avers_half) - 1]) le avers_limit) or (avers_last le ${relaxed} * avers_peak * ($$avers_run_stop - avers_from))
break
end
let avers_next = 2 * $$avers_run_stop - ${edge_start}
set avers_run_stop = "$$&avers_next"
let avers_count = $$avers_extended + 1
set avers_extended = "$$&avers_count"
tran ${tran_step} $$avers_run_stop 0 ${tran_max}
end
