# MISSES flatness at ss_hot_3v0 (-4.4 %): L below its 100 MHz value at 200 MHz, vtune 3.3 (port and gate1 capacitance against |L_neg| at the high end) (figure from ngspice, place from the model).
# Written by bin/lubnis size from targets/neg_inductor.tcl.
# Sizes in um, fingers and counts whole. Predictions are the nodal model's at
# every case with the layout allowance; decay_ns is the transient path's on the
# decay conditions and the linear one elsewhere.
dict create \
    status missed \
    form tank_hold \
    inverter1 {l 0.5 wn 15.6 wp 39.6 fingers_n 2 fingers_p 2} \
    cascode1 {l 0.5 wn 21.68 wp 55 fingers_n 4 fingers_p 4} \
    inverter2 {l 0.6 wn 15.6 wp 39.6 fingers_n 2 fingers_p 2} \
    replica1 {l 0.5 wn 22.46 wp 57.02 fingers_n 2 fingers_p 2} \
    replica1_cascode {l 0.5 wn 31.2 wp 79.2 fingers_n 4 fingers_p 4} \
    replica2 {l 0.6 wn 7.8 wp 19.8 fingers_n 1 fingers_p 1} \
    reference {l 0.5 wn 2.03 wp 3.96 fingers_n 1 fingers_p 1} \
    hold_fixed {w 0.35 l 5.14} \
    hold_switched {w 0.35 l 0.76} \
    hold_switch {w 7.2 l 1 fingers 1} \
    filter1_capacitor {w 27.95 l 27.95} \
    filter1_resistor {w 0.35 l 21.64} \
    filter2_capacitor {w 27.86 l 27.86} \
    filter2_resistor {w 0.35 l 6.84} \
    varactor {w 280 l 4.1 fingers 14} \
    tank_capacitor {w 25.85 l 25.85} \
    vcn_resistor {w 0.69 l 6.89} \
    vcn_diode {w 32.5 l 1 fingers 5} \
    vcn_source_resistor {w 0.69 l 4.46} \
    vcn_capacitor {w 12.1 l 12.1} \
    vcp_resistor {w 0.69 l 5.74} \
    vcp_diode {w 82.5 l 1 fingers 5} \
    vcp_source_resistor {w 0.69 l 4.46} \
    vcp_capacitor {w 12.1 l 12.1} \
    replica2_capacitor {w 28.8 l 28.8 count 3} \
    predictions {
        targets targets/neg_inductor.tcl
        allowance {wiring 10e-15 second 15e-15}
        coefficient 1.3725
        calibration {tank {0.0 {simulated 0.1256151855840302 model 0.09226205121659214 ratio 1.3615043663958766} 3.3 {simulated 0.058254587561444665 model 0.04244413347087778 ratio 1.3725003386254762}} port {0.0 {simulated 0.07447356564503314 model 0.06683963958411417 ratio 1.1142125557291804} 3.3 {simulated 0.07447356564503314 model 0.06683963958411421 ratio 1.1142125557291798}}}
        sigmas 3.5
        cases {
            ss_hot {ratio 1.96081 flat_dev_pct 13.7097 q_min 6.38162 idd_ma 3.20933 decay_ns 113.977 decay_linear_ns 83.1518 cascode_margin 0.568525 lneg_low_nh 410.044 lneg_high_nh 802.817}
            ss_hot_3v0 {ratio 1.96681 flat_dev_pct 14.9419 q_min 6.45967 idd_ma 2.33461 decay_ns 137.938 decay_linear_ns 106.488 cascode_margin 0.536731 lneg_low_nh 468.553 lneg_high_nh 921.555}
            ff_cold_3v6 {ratio 2.1279 flat_dev_pct 5.43943 q_min 3.89559 idd_ma 5.95007 decay_ns 75.1041 cascode_margin 0.706521 lneg_low_nh 137.256 lneg_high_nh 292.067}
            ss_hot_3v0_law {ratio 1.96814 flat_dev_pct 14.8847 q_min 6.57586 idd_ma 2.35325 decay_ns 75.0379 cascode_margin 0.53212 lneg_low_nh 466.115 lneg_high_nh 917.379}
            ff_cold_3v6_law {ratio 2.12704 flat_dev_pct 5.50771 q_min 4.14128 idd_ma 5.92188 decay_ns 85.2993 cascode_margin 0.712142 lneg_low_nh 137.926 lneg_high_nh 293.375}
            ff_cold_tank_low_port_low {ratio 2.21881 flat_dev_pct 6.84981 q_min 3.0149 idd_ma 4.5728 decay_ns 72.6954 cascode_margin 0.121793 lneg_low_nh 148.367 lneg_high_nh 328.886}
            ff_cold_tank_low_port_high {ratio 2.21841 flat_dev_pct 6.83519 q_min 3.01483 idd_ma 4.49573 decay_ns 72.6449 cascode_margin 0.121793 lneg_low_nh 151.138 lneg_high_nh 334.968}
            ss_cold_3v6_tank_high_port_low {ratio 1.50677 flat_dev_pct 4.98791 q_min 5.33968 idd_ma 4.66034 decay_ns 95.4596 cascode_margin 0.255604 lneg_low_nh 183.97 lneg_high_nh 277.2}
            ss_cold_3v6_tank_high_port_high {ratio 1.50662 flat_dev_pct 5.07929 q_min 5.34124 idd_ma 4.5805 decay_ns 95.2515 cascode_margin 0.255604 lneg_low_nh 187.374 lneg_high_nh 282.3}
            ff_cold {ratio 2.1652 flat_dev_pct 5.90294 q_min 4.48422 idd_ma 4.51002 decay_ns 75.4979 decay_linear_ns 73.9288 cascode_margin 0.620678 lneg_low_nh 151.477 lneg_high_nh 327.384}
            ff_cold_3v0 {ratio 2.16183 flat_dev_pct 6.61186 q_min 5.28914 idd_ma 3.17286 decay_ns 71.1995 cascode_margin 0.542422 lneg_low_nh 175.85 lneg_high_nh 380.158}
            ff_cold_high {ratio 2.00755 flat_dev_pct 6.22726 q_min 6.20648 idd_ma 4.4645 decay_ns 94.6172 cascode_margin 0.631893 lneg_low_nh 170.036 lneg_high_nh 340.818}
            ff_cold_law {ratio 2.1642 flat_dev_pct 5.96742 q_min 4.82795 idd_ma 4.48611 decay_ns 83.0883 cascode_margin 0.626805 lneg_low_nh 152.165 lneg_high_nh 328.717}
            ff_cold_3v0_law {ratio 2.1608 flat_dev_pct 6.66391 q_min 5.80504 idd_ma 3.15344 decay_ns 78.0059 cascode_margin 0.548168 lneg_low_nh 176.426 lneg_high_nh 381.22}
            ff_cold_high_law {ratio 2.00667 flat_dev_pct 6.26273 q_min 6.63745 idd_ma 4.44358 decay_ns 105.023 cascode_margin 0.637387 lneg_low_nh 170.773 lneg_high_nh 342.144}
            ff_cold_3v6_tank_low_port_low {ratio 2.2285 flat_dev_pct 5.78508 q_min 3.2315 idd_ma 6.01975 decay_ns 73.7882 cascode_margin 0.268123 lneg_low_nh 133.005 lneg_high_nh 296.401}
            ff_cold_3v6_tank_low_port_high {ratio 2.22814 flat_dev_pct 5.76953 q_min 3.23427 idd_ma 5.93171 decay_ns 73.6122 cascode_margin 0.268123 lneg_low_nh 135.54 lneg_high_nh 302.003}
            ff_hot_3v0 {ratio 2.13648 flat_dev_pct 13.3647 q_min 4.66483 idd_ma 3.13355 decay_ns 49.5977 cascode_margin 0.500145 lneg_low_nh 353.322 lneg_high_nh 754.868}
            ff_hot_3v6 {ratio 2.09587 flat_dev_pct 11.7748 q_min 3.42413 idd_ma 5.20454 decay_ns 59.3989 cascode_margin 0.561897 lneg_low_nh 291.184 lneg_high_nh 610.284}
            ff_hot_3v0_law {ratio 2.13869 flat_dev_pct 13.273 q_min 4.30199 idd_ma 3.15677 decay_ns 46.9222 cascode_margin 0.495683 lneg_low_nh 350.967 lneg_high_nh 750.611}
            ff_hot_3v6_law {ratio 2.09887 flat_dev_pct 11.6215 q_min 3.23646 idd_ma 5.23966 decay_ns 53.8543 cascode_margin 0.557354 lneg_low_nh 287.906 lneg_high_nh 604.276}
            ss_cold_3v0 {ratio 1.99177 flat_dev_pct 8.16625 q_min 9.18009 idd_ma 2.18179 decay_ns 72.7396 cascode_margin 0.585832 lneg_low_nh 249.289 lneg_high_nh 496.526}
            ss_cold_3v6 {ratio 1.93916 flat_dev_pct 5.95849 q_min 6.96911 idd_ma 4.64836 decay_ns 88.4778 cascode_margin 0.733371 lneg_low_nh 173.383 lneg_high_nh 336.216}
            ss_cold_3v0_law {ratio 1.99077 flat_dev_pct 8.1902 q_min 10.6165 idd_ma 2.16691 decay_ns 77.4483 cascode_margin 0.59163 lneg_low_nh 249.946 lneg_high_nh 497.586}
            ss_cold_3v6_law {ratio 1.93805 flat_dev_pct 5.98674 q_min 7.54394 idd_ma 4.62689 decay_ns 96.1246 cascode_margin 0.738937 lneg_low_nh 173.993 lneg_high_nh 337.209}
            ss_hot_3v6 {ratio 1.91811 flat_dev_pct 12.6006 q_min 6.21196 idd_ma 4.16606 decay_ns 90.7977 decay_linear_ns 66.4629 cascode_margin 0.597711 lneg_low_nh 368.306 lneg_high_nh 706.45}
            ss_hot_low {ratio 2.11783 flat_dev_pct 13.0827 q_min 5.1395 idd_ma 3.25644 decay_ns 48.1296 cascode_margin 0.559384 lneg_low_nh 362.529 lneg_high_nh 766.453}
            ss_hot_law {ratio 1.96279 flat_dev_pct 13.6157 q_min 6.5141 idd_ma 3.23297 decay_ns 61.7374 cascode_margin 0.564012 lneg_low_nh 406.689 lneg_high_nh 797.056}
            ss_hot_3v6_law {ratio 1.92055 flat_dev_pct 12.4732 q_min 5.78194 idd_ma 4.19578 decay_ns 52.9322 cascode_margin 0.592452 lneg_low_nh 364.164 lneg_high_nh 699.395}
            ss_hot_low_law {ratio 2.12012 flat_dev_pct 12.97 q_min 4.70329 idd_ma 3.28243 decay_ns 45.7525 cascode_margin 0.553754 lneg_low_nh 359.428 lneg_high_nh 760.721}
            tt {ratio 2.06301 flat_dev_pct 9.46149 q_min 5.69172 idd_ma 3.75208 decay_ns 65.3286 cascode_margin 0.618794 lneg_low_nh 258.592 lneg_high_nh 532.607}
            tt_tank_high_port_high {ratio 1.94259 flat_dev_pct 9.45274 q_min 4.99337 idd_ma 3.70217 decay_ns 67.2085 cascode_margin 0.252789 lneg_low_nh 272.411 lneg_high_nh 527.662}
            tt_tank_low_port_low {ratio 2.11317 flat_dev_pct 9.66379 q_min 4.46579 idd_ma 3.7983 decay_ns 72.7417 cascode_margin 0.211579 lneg_low_nh 254.561 lneg_high_nh 537.432}
        }
        simulated {
            tt {ratio 2.07316 flat_dev_pct 10.093 q_min 5.93917 idd_ma 3.68986 lneg_low_nh 271.432 lneg_high_nh 562.722}
            ff_cold {ratio 2.1893 flat_dev_pct 6.43725 q_min 4.6209 idd_ma 4.39974 lneg_low_nh 161.114 lneg_high_nh 352.727}
            ss_hot {ratio 1.96165 flat_dev_pct 14.3852 q_min 5.80814 idd_ma 3.17657 lneg_low_nh 426.01 lneg_high_nh 835.684}
            ss_hot_3v0 {ratio 1.96716 flat_dev_pct 15.6653 q_min 5.84946 idd_ma 2.30984 lneg_low_nh 487.759 lneg_high_nh 959.5}
            ss_hot_3v6 {ratio 1.92262 flat_dev_pct 13.3948 q_min 5.82431 idd_ma 4.11841 lneg_low_nh 387.537 lneg_high_nh 745.086}
            ss_cold_3v0 {ratio 2.01406 flat_dev_pct 8.71735 q_min 9.71122 idd_ma 2.13502 lneg_low_nh 261.222 lneg_high_nh 526.116}
            ss_cold_3v6 {ratio 1.98453 flat_dev_pct 6.54373 q_min 7.28765 idd_ma 4.54911 lneg_low_nh 184.409 lneg_high_nh 365.965}
            ff_cold_3v0 {ratio 2.18697 flat_dev_pct 7.16339 q_min 5.33333 idd_ma 3.09194 lneg_low_nh 186.181 lneg_high_nh 407.171}
            ff_cold_3v6 {ratio 2.1668 flat_dev_pct 6.00803 q_min 4.0637 idd_ma 5.80617 lneg_low_nh 147.219 lneg_high_nh 318.993}
            ff_hot_3v0 {ratio 2.13809 flat_dev_pct 14.1809 q_min 4.86468 idd_ma 3.08726 lneg_low_nh 371.422 lneg_high_nh 794.134}
            ff_hot_3v6 {ratio 2.09942 flat_dev_pct 12.7788 q_min 3.57867 idd_ma 5.12036 lneg_low_nh 312.504 lneg_high_nh 656.08}
            ss_hot_low {ratio 2.11923 flat_dev_pct 13.7542 q_min 5.32733 idd_ma 3.22353 lneg_low_nh 376.375 lneg_high_nh 797.626}
            ff_cold_high {ratio 2.02817 flat_dev_pct 6.76589 q_min 6.4858 idd_ma 4.3557 lneg_low_nh 180.917 lneg_high_nh 366.931}
            ff_cold_law {ratio 2.18906 flat_dev_pct 6.49657 q_min 4.99316 idd_ma 4.37639 lneg_low_nh 161.73 lneg_high_nh 354.038}
            ss_hot_law {ratio 1.96364 flat_dev_pct 14.2904 q_min 5.91694 idd_ma 3.20013 lneg_low_nh 422.464 lneg_high_nh 829.565}
            ss_hot_3v0_law {ratio 1.96882 flat_dev_pct 15.5886 q_min 5.94828 idd_ma 2.32907 lneg_low_nh 484.447 lneg_high_nh 953.789}
            ss_hot_3v6_law {ratio 1.92501 flat_dev_pct 13.2884 q_min 5.93801 idd_ma 4.1466 lneg_low_nh 383.849 lneg_high_nh 738.911}
            ss_cold_3v0_law {ratio 2.01475 flat_dev_pct 8.7397 q_min 10.1198 idd_ma 2.12034 lneg_low_nh 261.684 lneg_high_nh 527.228}
            ss_cold_3v6_law {ratio 1.98513 flat_dev_pct 6.57992 q_min 7.92526 idd_ma 4.52744 lneg_low_nh 185.096 lneg_high_nh 367.44}
            ff_cold_3v0_law {ratio 2.18705 flat_dev_pct 7.21275 q_min 5.85154 idd_ma 3.07271 lneg_low_nh 186.703 lneg_high_nh 408.33}
            ff_cold_3v6_law {ratio 2.16652 flat_dev_pct 6.07533 q_min 4.33671 idd_ma 5.7785 lneg_low_nh 147.917 lneg_high_nh 320.465}
            ff_hot_3v0_law {ratio 2.14036 flat_dev_pct 14.0763 q_min 4.47425 idd_ma 3.11092 lneg_low_nh 368.497 lneg_high_nh 788.714}
            ff_hot_3v6_law {ratio 2.10239 flat_dev_pct 12.6406 q_min 3.37032 idd_ma 5.15407 lneg_low_nh 309.344 lneg_high_nh 650.362}
            ss_hot_low_law {ratio 2.12143 flat_dev_pct 13.6519 q_min 4.8562 idd_ma 3.24907 lneg_low_nh 373.389 lneg_high_nh 792.117}
            ff_cold_high_law {ratio 2.02791 flat_dev_pct 6.80019 q_min 6.96717 idd_ma 4.33543 lneg_low_nh 181.602 lneg_high_nh 368.272}
        }
    }
