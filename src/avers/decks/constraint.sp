* step ${step}: ${title}
${alters}
option temp=${temp}
rusage trantime
tran ${max_step} ${stop} 0 ${max_step}
rusage trantime
wrdata ${waveform} v(${data}) v(${enable}) v(${output})
let avers_temp_run = mean(v(avers_temp))
${rail_probes}
echo "AVERS kind=constraint step=${step} temp=$$&avers_temp_run ${rail_echo}"

* Plots are dropped because ngspice slows with every plot it holds
destroy all
