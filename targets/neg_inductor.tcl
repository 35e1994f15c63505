# Targets of the grounded negative inductor for lubnis size. Limits come
# from the specification file; a copy of this file may tighten or loosen
# them under limits, as figure {min V} or {max V}.
dict create \
    specification signoff/neg_inductor.limits.toml \
    design design/neg_inductor.tcl \
    rows {
        tuning_ratio {figure tune.lneg_ratio model ratio}
        flatness {figure zin.flat_dev_pct model flat_dev_pct}
        q_band {figure zin.q_min model q_min}
        decay {figure pulse.decay_ns model decay_ns}
        supply_current {figure supply.idd_ma model idd_ma}
        cascode {model cascode_margin min 0.0 scale 0.2 form tank_hold}
    } \
    limits {} \
    unscored {large_signal "the 50 mV shift needs a large-signal transient, left to the large bench"} \
    conditions all \
    decay_conditions {ff_cold ss_hot ss_hot_3v0 ss_hot_3v6} \
    allowance {wiring 10e-15 second 15e-15} \
    mismatch {
        calibration tt
        seeds {1 30}
        sigmas 3.5
        cases {
            ff_cold_tank_low_port_low {condition ff_cold end 0.0 moves {tank -1 port -1}}
            ff_cold_tank_low_port_high {condition ff_cold end 0.0 moves {tank -1 port 1}}
            ff_cold_3v6_tank_low_port_low {condition ff_cold_3v6 end 0.0 moves {tank -1 port -1}}
            ff_cold_3v6_tank_low_port_high {condition ff_cold_3v6 end 0.0 moves {tank -1 port 1}}
            ss_cold_3v6_tank_high_port_low {condition ss_cold_3v6 end 3.3 moves {tank 1 port -1}}
            ss_cold_3v6_tank_high_port_high {condition ss_cold_3v6 end 3.3 moves {tank 1 port 1}}
            tt_tank_high_port_high {condition tt end 3.3 moves {tank 1 port 1}}
            tt_tank_low_port_low {condition tt end 0.0 moves {tank -1 port -1}}
        }
        rows {tuning_ratio flatness q_band cascode}
    } \
    forms {
        tank_hold {
            starts {targets/starts/studied.tcl targets/starts/seventh_skewed.tcl targets/starts/replica_full.tcl}
            variables {
                inverter1_width {scale {inverter1 {wn wp} replica1 {wn wp} replica1_cascode {wn wp} cascode1 {wn wp}} range {0.6 1.6}}
                inverter1_ratio {scale {inverter1 wp replica1 wp replica1_cascode wp cascode1 wp} range {0.7 1.4}}
                inverter1_length {scale {inverter1 l replica1 l} range {1.0 2.0}}
                cascode1_width {scale {cascode1 {wn wp} replica1_cascode {wn wp}} range {0.5 2.0}}
                replica1_size {scale {replica1 {wn wp} replica1_cascode {wn wp}} range {0.5 2.0}}
                inverter2_width {scale {inverter2 {wn wp} replica2 {wn wp}} range {0.6 1.6}}
                inverter2_ratio {scale {inverter2 wp replica2 wp} range {0.7 1.4}}
                inverter2_length {scale {inverter2 l replica2 l} range {1.0 2.0}}
                reference_nmos {scale {reference wn} range {0.5 4.0}}
                reference_pmos {scale {reference wp} range {0.3 2.0}}
                filter1_resistor {scale {filter1_resistor l} range {0.5 2.0}}
                filter1_capacitor {scale {filter1_capacitor {w l}} range {0.7 1.4}}
                filter2_resistor {scale {filter2_resistor l} range {0.5 2.0}}
                filter2_capacitor {scale {filter2_capacitor {w l}} range {0.7 1.4}}
                hold_fixed {scale {hold_fixed l} range {0.5 3.0}}
                hold_switched {scale {hold_switched l} range {0.3 3.0}}
                hold_switch {scale {hold_switch w} range {0.3 4.0}}
                varactor_fingers {count {varactor fingers} range {6 20}}
                tank_capacitor {scale {tank_capacitor {w l}} range {0.6 1.4}}
                vcn_branch {scale {vcn_resistor l} range {0.5 2.0}}
                vcp_branch {scale {vcp_resistor l} range {0.5 2.0}}
            }
        }
        plain {
            starts {targets/starts/plain.tcl}
            variables {
                inverter1_width {scale {inverter1 {wn wp} replica1 {wn wp}} range {0.6 1.6}}
                inverter1_length {scale {inverter1 l replica1 l} range {1.0 2.0}}
                inverter2_width {scale {inverter2 {wn wp} replica2 {wn wp}} range {0.6 1.6}}
                inverter2_length {scale {inverter2 l replica2 l} range {1.0 2.0}}
                filter1_resistor {scale {filter1_resistor l} range {0.5 2.0}}
                filter1_capacitor {scale {filter1_capacitor {w l}} range {0.7 1.4}}
                filter2_resistor {scale {filter2_resistor l} range {0.5 2.0}}
                filter2_capacitor {scale {filter2_capacitor {w l}} range {0.7 1.4}}
                varactor_fingers {count {varactor fingers} range {6 20}}
                tank_capacitor {scale {tank_capacitor {w l}} range {0.6 1.4}}
            }
        }
    } \
    search {
        steps {1.2 1.08 1.03} rounds 5 more 6 per_row 2 finalists 1 window 250 stop 200
        repair {filter1_resistor filter1_capacitor filter2_resistor filter2_capacitor replica1_size
            vcn_branch vcp_branch hold_fixed hold_switched hold_switch cascode1_width}
        repair_rounds 4
    } \
    check {relative 0.002 absolute {flat_dev_pct 0.02 cascode_margin 0.001} decay 0.02}
