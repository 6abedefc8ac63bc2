Model INL at N = 1024
=====================

Run on 2026-12-23 with ``signoff sim signoff/column.toml inl --corner typ,slow,fast,cold``, exit status 0. This file is written by ``make inl``.

::

    inl typ: model_threshold_a_v=0.78066, model_threshold_b_v=0.78066, model_beta_ratio=1, model_body_gamma=0.60158, model_slope_factor=1.6054, model_follower_fit_mv=0.40042, model_cd_a_ff=108.48, model_cd_b_ff=108.46, model_sink_1_ua=0.9464, model_sink_2_ua=0.9464, model_mirror_0=1, model_mirror_1=1, model_vb_v=0.57502, model_vb_kohm=0.82274, model_vb_pf=11.711, model_cint_ff=587.88, model_swap_loss=0.096514, model_swap_step_mv=21.349, model_hold_shared=0.021618, model_reset_pedestal_mv=100.38, model_signal_pedestal_mv=0.2475, model_hold_pf=4.0128, model_comparator_offset_mv=-0.46875, model_kick_fc=-0.070974, inl_lsb=3.0125, gain_error_pct=-0.14648, count_0mv=105, count_800mv=923
    inl slow: model_threshold_a_v=0.82421, model_threshold_b_v=0.82421, model_beta_ratio=1, model_body_gamma=0.64236, model_slope_factor=1.5929, model_follower_fit_mv=0.31901, model_cd_a_ff=118.39, model_cd_b_ff=118.37, model_sink_1_ua=0.95341, model_sink_2_ua=0.95341, model_mirror_0=1, model_mirror_1=1, model_vb_v=0.57773, model_vb_kohm=0.95861, model_vb_pf=12.649, model_cint_ff=637.13, model_swap_loss=0.090811, model_swap_step_mv=20.601, model_hold_shared=0.01961, model_reset_pedestal_mv=100.4, model_signal_pedestal_mv=0.288, model_hold_pf=4.4111, model_comparator_offset_mv=-0.46875, model_kick_fc=-0.033654, inl_lsb=3.6063, gain_error_pct=-0.26855, count_0mv=104, count_800mv=921
    inl fast: model_threshold_a_v=0.7322, model_threshold_b_v=0.7322, model_beta_ratio=1, model_body_gamma=0.56798, model_slope_factor=1.6384, model_follower_fit_mv=0.44368, model_cd_a_ff=98.621, model_cd_b_ff=98.607, model_sink_1_ua=0.93952, model_sink_2_ua=0.93952, model_mirror_0=1, model_mirror_1=1, model_vb_v=0.58712, model_vb_kohm=0.7175, model_vb_pf=10.806, model_cint_ff=539.51, model_swap_loss=0.10339, model_swap_step_mv=22.553, model_hold_shared=0.023931, model_reset_pedestal_mv=100.22, model_signal_pedestal_mv=0.198, model_hold_pf=3.6225, model_comparator_offset_mv=-0.46875, model_kick_fc=-0.1186, inl_lsb=2.975, gain_error_pct=0.21973, count_0mv=105, count_800mv=926
    inl cold: model_threshold_a_v=0.83644, model_threshold_b_v=0.83644, model_beta_ratio=1, model_body_gamma=0.60499, model_slope_factor=1.7201, model_follower_fit_mv=0.57176, model_cd_a_ff=118.28, model_cd_b_ff=118.26, model_sink_1_ua=0.94069, model_sink_2_ua=0.94069, model_mirror_0=1, model_mirror_1=1, model_vb_v=0.50493, model_vb_kohm=0.73199, model_vb_pf=12.858, model_cint_ff=639.12, model_swap_loss=0.089602, model_swap_step_mv=20.212, model_hold_shared=0.019496, model_reset_pedestal_mv=100.37, model_signal_pedestal_mv=0.278, model_hold_pf=4.4043, model_comparator_offset_mv=-0.46875, model_kick_fc=-0.070829, inl_lsb=3.4375, gain_error_pct=-0.14648, count_0mv=105, count_800mv=923
    row model_inl, missed on the schematic: 3.60625 LSB (at most 2) at slow; 4 values from 2.975 to 3.6063, 4 outside
    Not a sign-off. Schematic of sample_hold, feedback; runs in build/signoff/column.sim.inl/spec
