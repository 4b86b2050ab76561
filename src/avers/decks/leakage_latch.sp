* step ${step}: leakage in state ${state}
${write}${alters}
option temp=${temp}
op
let avers_temp_run = mean(v(avers_temp))
${voltage_probes}
${current_probes}
${net_probes}
echo "AVERS kind=leakage step=${step} temp=$$&avers_temp_run ${voltage_echo} ${current_echo} ${net_echo}${written_echo}"

* Plots are dropped because ngspice slows with every plot it holds
destroy all
