# Studied tank-hold point as the plan gives it, the reference of the model's
# and the confirmation's tests. Sizes in um, as in a design point.
dict create \
    status studied \
    form tank_hold \
    inverter1 {l 0.5 wn 13.0 wp 33.0 fingers_n 2 fingers_p 2} \
    cascode1 {l 0.5 wn 26.0 wp 66.0 fingers_n 4 fingers_p 4} \
    inverter2 {l 0.5 wn 13.0 wp 33.0 fingers_n 2 fingers_p 2} \
    replica1 {l 0.5 wn 6.5 wp 16.5 fingers_n 1 fingers_p 1} \
    replica1_cascode {l 0.5 wn 13.0 wp 33.0 fingers_n 2 fingers_p 2} \
    replica2 {l 0.5 wn 6.5 wp 16.5 fingers_n 1 fingers_p 1} \
    replica2_capacitor {w 49.85 l 49.85} \
    reference {l 0.5 wn 1.625 wp 4.125 fingers_n 1 fingers_p 1} \
    hold_fixed {w 0.35 l 5.48} \
    hold_switched {w 0.35 l 2.75} \
    hold_switch {w 2.0 l 1.0 fingers 1} \
    filter1_capacitor {w 24.3 l 24.3} \
    filter1_resistor {w 0.35 l 13.66} \
    filter2_capacitor {w 17.2 l 17.2} \
    filter2_resistor {w 0.35 l 6.84} \
    varactor {w 160.0 l 4.1 fingers 8} \
    tank_capacitor {w 28.1 l 28.1} \
    vcn_resistor {w 0.69 l 5.74} \
    vcn_diode {w 32.5 l 1.0 fingers 5} \
    vcn_source_resistor {w 0.69 l 4.46} \
    vcn_capacitor {w 12.1 l 12.1} \
    vcp_resistor {w 0.69 l 5.74} \
    vcp_diode {w 82.5 l 1.0 fingers 5} \
    vcp_source_resistor {w 0.69 l 4.46} \
    vcp_capacitor {w 12.1 l 12.1}
