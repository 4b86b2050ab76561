* step ${step}: ${pin} ${input_edge}, slew ${slew}, in state ${state}; no output edge
${alters}
option temp=${temp}
set avers_run_stop = ${stop}
rusage trantime
${run}
rusage trantime
wrdata ${waveform} v(${pin}) i(${source}) ${currents}
let avers_temp_run = mean(v(avers_temp))
${rail_probes}
echo "AVERS kind=hidden step=${step} extended=$$avers_extended temp=$$&avers_temp_run ${rail_echo}"

* Plots are dropped because ngspice slows with every plot it holds
destroy all
