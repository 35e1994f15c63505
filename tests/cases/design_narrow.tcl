dict create \
    status first_cut \
    inverter1 {l 1.0 wn 8.67 wp 66.0 fingers_n 4 fingers_p 4} \
    inverter2 {l 1.0 wn 26.0 wp 66.0 fingers_n 4 fingers_p 4}
