* step ${step}: leakage in state ${state}
${alters}
option temp=${temp}
op
let avers_temp_run = mean(v(avers_temp))
${rail_probes}
${current_probes}
${net_probes}
echo "AVERS kind=leakage step=${step} temp=$$&avers_temp_run ${rail_echo} ${current_echo} ${net_echo}"

* Plots are dropped because ngspice slows with every plot it holds
destroy all
