# Plain ring of the first feasibility study, both filters to replica bias
# nets, gate1's filter fast (about 22 kOhm with 1.8 pF).
dict create \
    status start \
    form plain \
    inverter1 {l 0.5 wn 13.0 wp 33.0 fingers_n 2 fingers_p 2} \
    inverter2 {l 0.5 wn 13.0 wp 33.0 fingers_n 2 fingers_p 2} \
    replica1 {l 0.5 wn 6.5 wp 16.5 fingers_n 1 fingers_p 1} \
    replica2 {l 0.5 wn 6.5 wp 16.5 fingers_n 1 fingers_p 1} \
    replica2_capacitor {w 28.8 l 28.8 count 3} \
    filter1_capacitor {w 30.0 l 30.0} \
    filter1_resistor {w 0.35 l 3.0} \
    filter2_capacitor {w 17.2 l 17.2} \
    filter2_resistor {w 0.35 l 20.5} \
    varactor {w 160.0 l 4.1 fingers 8} \
    tank_capacitor {w 28.1 l 28.1}
