* step ${step}: ${pin} ${input_edge} -> ${output} ${output_edge}, slew ${slew}, load ${load}
${alters}
option temp=${temp}

${window}
wrdata ${waveform} v(${input_node}) v(${output_node}) i(${source}) ${currents}
let avers_temp_run = mean(v(avers_temp))
${rail_probes}
echo "AVERS kind=arc step=${step} window=$$avers_window extended=$$avers_extended temp=$$&avers_temp_run ${rail_echo}"

* Edge times kept for the steps that predict their window from this one
set avers_lo_${step} = "$$&avers_mlo"
set avers_hi_${step} = "$$&avers_mhi"

* Plots are dropped because ngspice slows with every plot it holds
destroy all
