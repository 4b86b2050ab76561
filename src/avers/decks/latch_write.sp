* Stored bit written with the latch open, then held while D moves to its level
${alters}
option temp=${temp}
rusage trantime
tran ${write_step} ${write_stop} 0 ${write_step}
rusage trantime
${end_probes}

* The end values reach the nodesets through their params, which take effect only at reset. Reset also
* restores the netlist's sources and temperature, so every alter and the temperature follow it.
${alterparams}
reset

* Reset parses the netlist again, which the job counts as model load
rusage netloadtime
rusage netparsetime
rusage netpreptime
