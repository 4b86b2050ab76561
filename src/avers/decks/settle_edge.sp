* The output edge must also have its tail, as the measured run checks it
let avers_elo = -1
let avers_ehi = -1
meas tran avers_elo when v(${output_node})=${lower_level} ${output_edge}=last
meas tran avers_ehi when v(${output_node})=${upper_level} ${output_edge}=last
let avers_ewidth = abs(avers_ehi - avers_elo)
let avers_tail_ok = (avers_elo gt 0) and (avers_ehi gt 0) and (avers_end - (avers_ehi + avers_elo + avers_ewidth) / 2 ge 2 * avers_ewidth + ${settle})