* AVERS ${purpose}: ${cell} at ${corner}
${models}
.include "${netlist}"
.option gmin=1e-15 ${options}
.temp ${temp}

* RAILS
${rails}

* INPUTS
${inputs}

* LOADS
${loads}${storage}

XDUT ${ports} ${cell}
BTEMP avers_temp 0 V=temper
BTIME avers_time 0 V=time

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
rusage netloadtime
rusage netpreptime
rusage netparsetime
${steps}

rusage time
quit
.endc
.end
