* step ${step}: ${pin} ${input_edge} -> ${output} ${output_edge}, slew ${slew}, load ${load}
unlet avers_lo avers_hi
${alters}
option temp=${temp}

* Coarse run only to find the output edge, so the measured run can step at a sixtieth of it
tran ${coarse_step} ${coarse_stop} 0 ${coarse_max}
meas tran avers_lo when v(${output_node})=${lower_level} ${output_edge}=last
meas tran avers_hi when v(${output_node})=${upper_level} ${output_edge}=last
let avers_width = abs(avers_hi - avers_lo)
let avers_max = avers_width / 60
let avers_stop = (avers_hi + avers_lo + avers_width) / 2 + 4 * avers_width + ${settle}
tran ${fine_step} $$&avers_stop 0 $$&avers_max
wrdata ${waveform} v(${input_node}) v(${output_node}) i(${source})
let avers_temp_run = mean(v(avers_temp))
${rail_probes}
echo "AVERS kind=arc step=${step} temp=$$&avers_temp_run ${rail_echo}"
