* step ${step}: ${pin} ${input_edge}, slew ${slew}, in state ${state}; input charge only, no output edge
${alters}
option temp=${temp}
tran ${step_size} ${stop} 0 ${step_size}
wrdata ${waveform} v(${pin}) i(${source})
let avers_temp_run = mean(v(avers_temp))
${rail_probes}
echo "AVERS kind=capacitance step=${step} temp=$$&avers_temp_run ${rail_echo}"

* Plots are dropped because ngspice slows with every plot it holds
destroy all
