.. Written by scripts/sweep.py (make mismatch); do not edit.

Mismatch run of commit 1eef5a3 with uncommitted changes, 2026-12-25.

=====  ===============  =======  =======  ==================================  =================================
Bench  Block            Corner   Samples  Figures                             Rows
=====  ===============  =======  =======  ==================================  =================================
det    detector         ff_hot   20       err_pct -2.838..1.654 (sigma 1.28)  det_corners met, det_mismatch met
wake   mirror and core  ss_cold  10       wake_ns 7.064..7.964 (sigma 0.291)  wake_100ns met
=====  ===============  =======  =======  ==================================  =================================
