current_design tousca_sar
set_timing_derate -late 1.0500
