* Window set by the caller, the same for every step that a comparison holds side by side
set avers_window = fixed
let avers_stop = ${stop}
let avers_max = ${step_size}
${measured}
