.. Written by scripts/sweep.py (make crossings); do not edit.

Crossings run of commit ad91b25, 2026-12-25.

=======  ====================  ==============  =======  =============================================================  ===============================================
Bench    Block                 Corner          Samples  Figures                                                        Rows
=======  ====================  ==============  =======  =============================================================  ===============================================
startup  core and tank         ss_cold_rclow   -        loop_gain 6.7558, itail_ma 2.6726                              start_gain met
startup  core and tank         ss_hot_rclow    -        loop_gain 3.9541, itail_ma 3.1292                              start_gain met
startup  core and tank         ff_hot_rchigh   -        loop_gain 2.8408, itail_ma 3.4458                              start_gain met
startup  core and tank         ff_cold_rchigh  -        loop_gain 5.5193, itail_ma 3.361                               start_gain met
startup  core and tank         ff_lowv_hot     -        loop_gain 3.9036, itail_ma 3.2987                              start_gain met
wake     mirror and core       ss_cold_rclow   -        wake_ns 7.178                                                  wake_100ns met
wake     mirror and core       ss_hot_rclow    -        wake_ns 8.118                                                  wake_100ns met
wake     mirror and core       ff_hot_rchigh   -        wake_ns 7.153                                                  wake_100ns met
wake     mirror and core       ff_cold_rchigh  -        wake_ns 5.603                                                  wake_100ns met
wake     mirror and core       ff_lowv_hot     -        wake_ns 7.657                                                  wake_100ns met
tune     bank and tank         ss_cold_rclow   -        steps_not_falling 0, best_err_pct 0.3333, swing_min_vpp 2.699  tune_2g40 met, swing_ss met, tune_monotonic met
tune     bank and tank         ss_hot_rclow    -        steps_not_falling 0, best_err_pct 0.7575, swing_min_vpp 2.116  tune_2g40 met, swing_ss met, tune_monotonic met
tune     bank and tank         ff_hot_rchigh   -        steps_not_falling 0, best_err_pct 0.0425, swing_min_vpp 1.465  tune_2g40 met, swing_ss met, tune_monotonic met
tune     bank and tank         ff_cold_rchigh  -        steps_not_falling 0, best_err_pct 0.5212, swing_min_vpp 2.169  tune_2g40 met, swing_ss met, tune_monotonic met
tune     bank and tank         ff_lowv_hot     -        steps_not_falling 0, best_err_pct 0.3737, swing_min_vpp 1.868  tune_2g40 met, swing_ss met, tune_monotonic met
div      divider               ss_cold_rclow   -        div_ratio 16, div_worst_ghz 3                                  divide_by_16 met
div      divider               ss_hot_rclow    -        div_ratio 16, div_worst_ghz 3                                  divide_by_16 met
div      divider               ff_hot_rchigh   -        div_ratio 16, div_worst_ghz 1.8                                divide_by_16 met
div      divider               ff_cold_rchigh  -        div_ratio 16, div_worst_ghz 1.8                                divide_by_16 met
div      divider               ff_lowv_hot     -        div_ratio 16, div_worst_ghz 3                                  divide_by_16 met
buf      buffers               ss_cold_rclow   -        pm_deg 60.072, start_ns 30.741                                 buf_stability met, buf_startup met
buf      buffers               ss_hot_rclow    -        pm_deg 73.753, start_ns 31.898                                 buf_stability met, buf_startup met
buf      buffers               ff_hot_rchigh   -        pm_deg 94.759, start_ns 36.628                                 buf_stability met, buf_startup met
buf      buffers               ff_cold_rchigh  -        pm_deg 94.731, start_ns 32.544                                 buf_stability met, buf_startup met
buf      buffers               ff_lowv_hot     -        pm_deg 89.348, start_ns 32.243                                 buf_stability met, buf_startup met
det      detector              ss_cold_rclow   -        err_pct 2.403                                                  det_corners met
det      detector              ss_hot_rclow    -        err_pct 2.146                                                  det_corners met
det      detector              ff_hot_rchigh   -        err_pct -2.592                                                 det_corners met
det      detector              ff_cold_rchigh  -        err_pct -4.585                                                 det_corners met
det      detector              ff_lowv_hot     -        err_pct -2.859                                                 det_corners met
silent   divider, silent tank  ss_cold_rclow   -        divclk_edges 0                                                 silent_no_divclk met
silent   divider, silent tank  ss_hot_rclow    -        divclk_edges 0                                                 silent_no_divclk met
silent   divider, silent tank  ff_hot_rchigh   -        divclk_edges 0                                                 silent_no_divclk met
silent   divider, silent tank  ff_cold_rchigh  -        divclk_edges 0                                                 silent_no_divclk met
silent   divider, silent tank  ff_lowv_hot     -        divclk_edges 0                                                 silent_no_divclk met
stress   devices on the tank   ss_cold_rclow   -        stress_max_v 1.6192                                            stress_max met
stress   devices on the tank   ss_hot_rclow    -        stress_max_v 1.6002                                            stress_max met
stress   devices on the tank   ff_hot_rchigh   -        stress_max_v 1.909                                             stress_max met
stress   devices on the tank   ff_cold_rchigh  -        stress_max_v 1.9662                                            stress_max met
stress   devices on the tank   ff_lowv_hot     -        stress_max_v 1.5928                                            stress_max met
top      whole circuit         ss_cold_rclow   -        ratio 16, pass 1, fosc_ghz 2.5005                              main_tt met, main_corners met, top_ratio met
top      whole circuit         ss_hot_rclow    -        ratio 16, pass 1, fosc_ghz 2.4882                              main_tt met, main_corners met, top_ratio met
top      whole circuit         ff_hot_rchigh   -        ratio 16, pass 1, fosc_ghz 2.3294                              main_tt met, main_corners met, top_ratio met
top      whole circuit         ff_cold_rchigh  -        ratio 16, pass 1, fosc_ghz 2.3416                              main_tt met, main_corners met, top_ratio met
top      whole circuit         ff_lowv_hot     -        ratio 16, pass 1, fosc_ghz 2.4623                              main_tt met, main_corners met, top_ratio met
=======  ====================  ==============  =======  =============================================================  ===============================================
