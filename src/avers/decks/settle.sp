* The run is halted at its predicted stop and resumed until its supply current has settled, so no part
* of it runs twice. Each stop lies ${growth} times as far past the edge's start as the one before, and the
* last is the run's own end. The power at a stop is the mean over the last ${tail_share} of the run from
* ${window_start} s, because the trapezoidal method rings in source currents. The run has settled when
* that power held as long again, or the second half of the run past the edge's start, adds at most
* ${settled} of the energy moved, or when that power is at most ${relaxed} of its peak. The second half is
* needed by a node charged by subthreshold current, whose current falls only as 1/t.
* The stop watches avers_time, a node that follows time, because a stop on time itself also sets a
* breakpoint, after which ngspice cuts its step to a tenth and its order to one.
let avers_first = $$avers_run_stop
let avers_final = ${edge_start} + ${growth} ^ ${extensions} * (avers_first - ${edge_start})
set avers_final_text = "$$&avers_final"
stop when v(avers_time) > $$avers_run_stop
tran ${tran_step} $$avers_final_text 0 ${tran_max}
set avers_extended = 0
repeat ${extensions}
let avers_points = length(time)
let avers_end = time[avers_points - 1]
let avers_supply = ${supply_power}
let avers_energy = integ(avers_supply)
let avers_absolute = integ(abs(avers_supply))

* Each part is integrated over the points at or after its start, as the measurement does. A product
* with a step would add half an interval at the start, which decides a tail that rings about zero.
let avers_first_point = avers_points - floor(avers_points * mean(time ge ${window_start}) + 0.5)
let avers_moved = avers_absolute[avers_points - 1] - avers_absolute[avers_first_point]
let avers_limit = ${settled} * avers_moved
let avers_from = avers_end - ${tail_share} * (avers_end - ${window_start})
let avers_tail_point = avers_points - floor(avers_points * mean(time ge avers_from) + 0.5)
let avers_last = abs(avers_energy[avers_points - 1] - avers_energy[avers_tail_point])
let avers_half_point = avers_points - floor(avers_points * mean(time ge (avers_end + ${edge_start}) / 2) + 0.5)
let avers_half = abs(avers_energy[avers_points - 1] - avers_energy[avers_half_point])
let avers_peak = vecmax(abs(avers_supply) * (time ge ${window_start}))
${edge_tail}
if ((avers_last le ${tail_share} * avers_limit) or (avers_half le avers_limit) or (avers_last le ${relaxed} * avers_peak * (avers_end - avers_from))) and (avers_tail_ok gt 0)
break
end
let avers_count = $$avers_extended + 1
set avers_extended = "$$&avers_count"
let avers_next = ${edge_start} + ${growth} ^ avers_count * (avers_first - ${edge_start})
set avers_run_stop = "$$&avers_next"
delete all
if avers_count lt ${extensions}
stop when v(avers_time) > $$avers_run_stop
end
resume
end
delete all
