* An internal node can still draw supply current after the edge, so the run is made twice as long past
* the edge's start until the supply power at its end, held as long again as the run from ${window_start} s,
* would add at most ${settled} of the energy moved since then
set avers_extended = 0
repeat ${extensions}
let avers_supply = ${supply_power}
let avers_moved = integ(abs(avers_supply) * (time ge ${window_start}))
if abs(avers_supply[length(avers_supply) - 1]) * ($$avers_run_stop - ${window_start}) le ${settled} * avers_moved[length(avers_moved) - 1]
break
end
let avers_next = 2 * $$avers_run_stop - ${edge_start}
set avers_run_stop = "$$&avers_next"
let avers_count = $$avers_extended + 1
set avers_extended = "$$&avers_count"
tran ${tran_step} $$avers_run_stop 0 ${tran_max}
end
