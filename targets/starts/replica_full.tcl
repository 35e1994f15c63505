# Seventh study with the bias1 replica and its cascode at inverter 1's size
# and the milder skew (reference NMOS 1.5 times, PMOS 0.8 times).
# bias2's 5 pF is three capacitors, each within the MIM generator's 30 um.
dict create \
    status start \
    form tank_hold \
    inverter1 {l 0.5 wn 13.0 wp 33.0 fingers_n 2 fingers_p 2} \
    cascode1 {l 0.5 wn 26.0 wp 66.0 fingers_n 4 fingers_p 4} \
    inverter2 {l 0.5 wn 13.0 wp 33.0 fingers_n 2 fingers_p 2} \
    replica1 {l 0.5 wn 13.0 wp 33.0 fingers_n 2 fingers_p 2} \
    replica1_cascode {l 0.5 wn 26.0 wp 66.0 fingers_n 4 fingers_p 4} \
    replica2 {l 0.5 wn 6.5 wp 16.5 fingers_n 1 fingers_p 1} \
    replica2_capacitor {w 28.8 l 28.8 count 3} \
    reference {l 0.5 wn 2.4375 wp 3.3 fingers_n 1 fingers_p 1} \
    hold_fixed {w 0.35 l 7.40} \
    hold_switched {w 0.35 l 1.10} \
    hold_switch {w 6.0 l 1.0 fingers 1} \
    filter1_capacitor {w 27.95 l 27.95} \
    filter1_resistor {w 0.35 l 15.03} \
    filter2_capacitor {w 23.22 l 23.22} \
    filter2_resistor {w 0.35 l 6.84} \
    varactor {w 240.0 l 4.1 fingers 12} \
    tank_capacitor {w 25.85 l 25.85} \
    vcn_resistor {w 0.69 l 5.74} \
    vcn_diode {w 32.5 l 1.0 fingers 5} \
    vcn_source_resistor {w 0.69 l 4.46} \
    vcn_capacitor {w 12.1 l 12.1} \
    vcp_resistor {w 0.69 l 5.74} \
    vcp_diode {w 82.5 l 1.0 fingers 5} \
    vcp_source_resistor {w 0.69 l 4.46} \
    vcp_capacitor {w 12.1 l 12.1}
