Crossings
=========

Each block's shortest bench was run once at every crossing of the specification's ranges
that the three locked corners do not hold. These runs are outside CI. The table is written by
``crossings/run.py`` (``make crossings``) on 2026-12-24 at commit 601f83b. Each bench's run ends at the time
given beside its command below; a bench that was not run again comes from the log of its
last run, on the circuits of that time.
Netlists: schematics of dac_bias, dac_ota, dac_trim, dac_mirror, dac_drive, and the drawn array (dac_array) extracted with capacitance only.

===============  ==================================
Crossing         Conditions                        
===============  ==================================
ss_cold          ss, 1.62 V, 0 C                   
ff_hot           ff, 1.62 V, 70 C                  
ss_res_low_cold  ss, 1.62 V, 0 C, res and cap low  
ss_res_low_hot   ss, 1.62 V, 70 C, res and cap low 
ff_res_high_hot  ff, 1.62 V, 70 C, res and cap high
sf_cold          sf, 1.62 V, 0 C                   
sf_hot           sf, 1.62 V, 70 C                  
fs_cold          fs, 1.62 V, 0 C                   
fs_hot           fs, 1.62 V, 70 C                  
ff_cold_high     ff, 1.98 V, 0 C                   
===============  ==================================

Results
-------

==========  ==========  ===============  ================  =========  =======================================================================================================================================================
Block       Bench       Crossing         At                Trim code  Figures                                                                                                                                                
==========  ==========  ===============  ================  =========  =======================================================================================================================================================
dac_bias    startup     ss_cold          -                 15         trim_error_abs_pct = 0.0866, i_live_ua = 10.114, t_start_us = 28.641, t_vbn_us = 12.483, excursion_mv = 0.20314                                        
dac_bias    startup     ff_hot           -                 17         trim_error_abs_pct = 0.255, i_live_ua = 9.7973, t_start_us = 24.156, t_vbn_us = 15.46, excursion_mv = 1.0475                                           
dac_bias    startup     ss_res_low_cold  -                 2          trim_error_abs_pct = 0.3908, i_live_ua = 10.083, t_start_us = 29.064, t_vbn_us = 12.155, excursion_mv = 0.20137                                        
dac_bias    startup     ss_res_low_hot   -                 2          trim_error_abs_pct = 0.3908, i_live_ua = 9.7361, t_start_us = 22.869, t_vbn_us = 13.263, excursion_mv = 0.85776                                        
dac_bias    startup     ff_res_high_hot  -                 27         trim_error_abs_pct = 0.2127, i_live_ua = 9.7489, t_start_us = 23.595, t_vbn_us = 15.293, excursion_mv = 1.056                                          
dac_bias    startup     sf_cold          -                 16         trim_error_abs_pct = 0.083, i_live_ua = 10.13, t_start_us = 20.793, t_vbn_us = 13.094, excursion_mv = 0.3625                                           
dac_bias    startup     sf_hot           -                 16         trim_error_abs_pct = 0.083, i_live_ua = 9.7799, t_start_us = 27.941, t_vbn_us = 17.174, excursion_mv = 1.2167                                          
dac_bias    startup     fs_cold          -                 16         trim_error_abs_pct = 0.097, i_live_ua = 10.133, t_start_us = 33.638, t_vbn_us = 12.672, excursion_mv = 0.17146                                         
dac_bias    startup     fs_hot           -                 16         trim_error_abs_pct = 0.097, i_live_ua = 9.7833, t_start_us = 20.065, t_vbn_us = 10.599, excursion_mv = 0.63942                                         
dac_bias    startup     ff_cold_high     -                 17         trim_error_abs_pct = 0.255, i_live_ua = 10.154, t_start_us = 21.384, t_vbn_us = 13.676, excursion_mv = 0.30908                                         
dac_ota     ota_loop    ss_cold          -                 -          pm_t0_deg = 85.701, pm_t16_deg = 84.697, pm_t31_deg = 84.702, pm_deg = 84.697, ugf_hz = 4.1966e+05, gain_db = 67.171                                   
dac_ota     ota_loop    ff_hot           -                 -          pm_t0_deg = 88.343, pm_t16_deg = 86.81, pm_t31_deg = 86.446, pm_deg = 86.446, ugf_hz = 4.6389e+05, gain_db = 67.669                                    
dac_ota     ota_loop    ss_res_low_cold  -                 -          pm_t0_deg = 84.192, pm_t16_deg = 83.352, pm_t31_deg = 83.598, pm_deg = 83.352, ugf_hz = 5.5054e+05, gain_db = 67.007                                   
dac_ota     ota_loop    ss_res_low_hot   -                 -          pm_t0_deg = 84.359, pm_t16_deg = 83.352, pm_t31_deg = 83.515, pm_deg = 83.352, ugf_hz = 6.0264e+05, gain_db = 67.986                                   
dac_ota     ota_loop    ff_res_high_hot  -                 -          pm_t0_deg = 89.599, pm_t16_deg = 87.92, pm_t31_deg = 87.393, pm_deg = 87.393, ugf_hz = 3.6853e+05, gain_db = 67.743                                    
dac_ota     ota_loop    sf_cold          -                 -          pm_t0_deg = 86.39, pm_t16_deg = 85.382, pm_t31_deg = 85.39, pm_deg = 85.382, ugf_hz = 3.9855e+05, gain_db = 68.271                                     
dac_ota     ota_loop    sf_hot           -                 -          pm_t0_deg = 86.829, pm_t16_deg = 85.6, pm_t31_deg = 85.48, pm_deg = 85.48, ugf_hz = 4.4442e+05, gain_db = 69.428                                       
dac_ota     ota_loop    fs_cold          -                 -          pm_t0_deg = 87.147, pm_t16_deg = 85.811, pm_t31_deg = 85.58, pm_deg = 85.58, ugf_hz = 4.4715e+05, gain_db = 64.951                                     
dac_ota     ota_loop    fs_hot           -                 -          pm_t0_deg = 87.877, pm_t16_deg = 86.321, pm_t31_deg = 85.997, pm_deg = 85.997, ugf_hz = 4.7485e+05, gain_db = 60.774                                   
dac_ota     ota_loop    ff_cold_high     -                 -          pm_t0_deg = 89.777, pm_t16_deg = 88.027, pm_t31_deg = 87.501, pm_deg = 87.501, ugf_hz = 4.839e+05, gain_db = 71.386                                    
dac_trim    trim        ss_cold          temp=27 vdd=1.8   15         fs_trimmed_ua = 9.9913, fs_err_pct = -0.0866, fs_here_ua = 9.9913, fs_drift_pct = 0, trim_measurements = 2                                             
dac_trim    trim        ff_hot           temp=27 vdd=1.8   17         fs_trimmed_ua = 10.025, fs_err_pct = 0.255, fs_here_ua = 10.025, fs_drift_pct = 0, trim_measurements = 2                                               
dac_trim    trim        ss_res_low_cold  temp=27 vdd=1.8   2          fs_trimmed_ua = 9.9609, fs_err_pct = -0.3908, fs_here_ua = 9.9609, fs_drift_pct = 0, trim_measurements = 3                                             
dac_trim    trim        ss_res_low_hot   temp=27 vdd=1.8   2          fs_trimmed_ua = 9.9609, fs_err_pct = -0.3908, fs_here_ua = 9.9609, fs_drift_pct = 0, trim_measurements = 3                                             
dac_trim    trim        ff_res_high_hot  temp=27 vdd=1.8   27         fs_trimmed_ua = 9.9787, fs_err_pct = -0.2127, fs_here_ua = 9.9787, fs_drift_pct = 0, trim_measurements = 3                                             
dac_trim    trim        sf_cold          temp=27 vdd=1.8   16         fs_trimmed_ua = 10.008, fs_err_pct = 0.083, fs_here_ua = 10.008, fs_drift_pct = 0, trim_measurements = 2                                               
dac_trim    trim        sf_hot           temp=27 vdd=1.8   16         fs_trimmed_ua = 10.008, fs_err_pct = 0.083, fs_here_ua = 10.008, fs_drift_pct = 0, trim_measurements = 2                                               
dac_trim    trim        fs_cold          temp=27 vdd=1.8   16         fs_trimmed_ua = 10.01, fs_err_pct = 0.097, fs_here_ua = 10.01, fs_drift_pct = 0, trim_measurements = 2                                                 
dac_trim    trim        fs_hot           temp=27 vdd=1.8   16         fs_trimmed_ua = 10.01, fs_err_pct = 0.097, fs_here_ua = 10.01, fs_drift_pct = 0, trim_measurements = 2                                                 
dac_trim    trim        ff_cold_high     temp=27 vdd=1.8   17         fs_trimmed_ua = 10.025, fs_err_pct = 0.255, fs_here_ua = 10.025, fs_drift_pct = 0, trim_measurements = 2                                               
dac_trim    trim        ss_cold          temp=0 vdd=1.62   15         fs_trimmed_ua = 9.9913, fs_err_pct = -0.0866, fs_here_ua = 10.114, fs_drift_pct = 1.2237, trim_measurements = 2                                        
dac_trim    trim        ss_cold          temp=0 vdd=1.98   15         fs_trimmed_ua = 9.9913, fs_err_pct = -0.0866, fs_here_ua = 10.119, fs_drift_pct = 1.2747, trim_measurements = 2                                        
dac_trim    trim        ss_cold          temp=27 vdd=1.62  15         fs_trimmed_ua = 9.9913, fs_err_pct = -0.0866, fs_here_ua = 9.9892, fs_drift_pct = -0.021819, trim_measurements = 2                                     
dac_trim    trim        ss_cold          temp=27 vdd=1.98  15         fs_trimmed_ua = 9.9913, fs_err_pct = -0.0866, fs_here_ua = 9.9928, fs_drift_pct = 0.015013, trim_measurements = 2                                      
dac_trim    trim        ss_cold          temp=70 vdd=1.62  15         fs_trimmed_ua = 9.9913, fs_err_pct = -0.0866, fs_here_ua = 9.7636, fs_drift_pct = -2.2791, trim_measurements = 2                                       
dac_trim    trim        ss_cold          temp=70 vdd=1.98  15         fs_trimmed_ua = 9.9913, fs_err_pct = -0.0866, fs_here_ua = 9.7659, fs_drift_pct = -2.2569, trim_measurements = 2                                       
dac_trim    trim        ff_hot           temp=0 vdd=1.62   17         fs_trimmed_ua = 10.025, fs_err_pct = 0.255, fs_here_ua = 10.149, fs_drift_pct = 1.2329, trim_measurements = 2                                          
dac_trim    trim        ff_hot           temp=0 vdd=1.98   17         fs_trimmed_ua = 10.025, fs_err_pct = 0.255, fs_here_ua = 10.154, fs_drift_pct = 1.2817, trim_measurements = 2                                          
dac_trim    trim        ff_hot           temp=27 vdd=1.62  17         fs_trimmed_ua = 10.025, fs_err_pct = 0.255, fs_here_ua = 10.023, fs_drift_pct = -0.020947, trim_measurements = 2                                       
dac_trim    trim        ff_hot           temp=27 vdd=1.98  17         fs_trimmed_ua = 10.025, fs_err_pct = 0.255, fs_here_ua = 10.027, fs_drift_pct = 0.013964, trim_measurements = 2                                        
dac_trim    trim        ff_hot           temp=70 vdd=1.62  17         fs_trimmed_ua = 10.025, fs_err_pct = 0.255, fs_here_ua = 9.7972, fs_drift_pct = -2.277, trim_measurements = 2                                          
dac_trim    trim        ff_hot           temp=70 vdd=1.98  17         fs_trimmed_ua = 10.025, fs_err_pct = 0.255, fs_here_ua = 9.799, fs_drift_pct = -2.2591, trim_measurements = 2                                          
dac_trim    trim        ss_res_low_cold  temp=0 vdd=1.62   2          fs_trimmed_ua = 9.9609, fs_err_pct = -0.3908, fs_here_ua = 10.083, fs_drift_pct = 1.2226, trim_measurements = 3                                        
dac_trim    trim        ss_res_low_cold  temp=0 vdd=1.98   2          fs_trimmed_ua = 9.9609, fs_err_pct = -0.3908, fs_here_ua = 10.086, fs_drift_pct = 1.2577, trim_measurements = 3                                        
dac_trim    trim        ss_res_low_cold  temp=27 vdd=1.62  2          fs_trimmed_ua = 9.9609, fs_err_pct = -0.3908, fs_here_ua = 9.9594, fs_drift_pct = -0.015059, trim_measurements = 3                                     
dac_trim    trim        ss_res_low_cold  temp=27 vdd=1.98  2          fs_trimmed_ua = 9.9609, fs_err_pct = -0.3908, fs_here_ua = 9.9619, fs_drift_pct = 0.0099388, trim_measurements = 3                                     
dac_trim    trim        ss_res_low_cold  temp=70 vdd=1.62  2          fs_trimmed_ua = 9.9609, fs_err_pct = -0.3908, fs_here_ua = 9.7361, fs_drift_pct = -2.2573, trim_measurements = 3                                       
dac_trim    trim        ss_res_low_cold  temp=70 vdd=1.98  2          fs_trimmed_ua = 9.9609, fs_err_pct = -0.3908, fs_here_ua = 9.7374, fs_drift_pct = -2.2438, trim_measurements = 3                                       
dac_trim    trim        ss_res_low_hot   temp=0 vdd=1.62   2          fs_trimmed_ua = 9.9609, fs_err_pct = -0.3908, fs_here_ua = 10.083, fs_drift_pct = 1.2226, trim_measurements = 3                                        
dac_trim    trim        ss_res_low_hot   temp=0 vdd=1.98   2          fs_trimmed_ua = 9.9609, fs_err_pct = -0.3908, fs_here_ua = 10.086, fs_drift_pct = 1.2577, trim_measurements = 3                                        
dac_trim    trim        ss_res_low_hot   temp=27 vdd=1.62  2          fs_trimmed_ua = 9.9609, fs_err_pct = -0.3908, fs_here_ua = 9.9594, fs_drift_pct = -0.015059, trim_measurements = 3                                     
dac_trim    trim        ss_res_low_hot   temp=27 vdd=1.98  2          fs_trimmed_ua = 9.9609, fs_err_pct = -0.3908, fs_here_ua = 9.9619, fs_drift_pct = 0.0099388, trim_measurements = 3                                     
dac_trim    trim        ss_res_low_hot   temp=70 vdd=1.62  2          fs_trimmed_ua = 9.9609, fs_err_pct = -0.3908, fs_here_ua = 9.7361, fs_drift_pct = -2.2573, trim_measurements = 3                                       
dac_trim    trim        ss_res_low_hot   temp=70 vdd=1.98  2          fs_trimmed_ua = 9.9609, fs_err_pct = -0.3908, fs_here_ua = 9.7374, fs_drift_pct = -2.2438, trim_measurements = 3                                       
dac_trim    trim        ff_res_high_hot  temp=0 vdd=1.62   27         fs_trimmed_ua = 9.9787, fs_err_pct = -0.2127, fs_here_ua = 10.102, fs_drift_pct = 1.2373, trim_measurements = 3                                        
dac_trim    trim        ff_res_high_hot  temp=0 vdd=1.98   27         fs_trimmed_ua = 9.9787, fs_err_pct = -0.2127, fs_here_ua = 10.109, fs_drift_pct = 1.3025, trim_measurements = 3                                        
dac_trim    trim        ff_res_high_hot  temp=27 vdd=1.62  27         fs_trimmed_ua = 9.9787, fs_err_pct = -0.2127, fs_here_ua = 9.9759, fs_drift_pct = -0.027859, trim_measurements = 3                                     
dac_trim    trim        ff_res_high_hot  temp=27 vdd=1.98  27         fs_trimmed_ua = 9.9787, fs_err_pct = -0.2127, fs_here_ua = 9.9805, fs_drift_pct = 0.017638, trim_measurements = 3                                      
dac_trim    trim        ff_res_high_hot  temp=70 vdd=1.62  27         fs_trimmed_ua = 9.9787, fs_err_pct = -0.2127, fs_here_ua = 9.7488, fs_drift_pct = -2.3045, trim_measurements = 3                                       
dac_trim    trim        ff_res_high_hot  temp=70 vdd=1.98  27         fs_trimmed_ua = 9.9787, fs_err_pct = -0.2127, fs_here_ua = 9.7505, fs_drift_pct = -2.2868, trim_measurements = 3                                       
dac_trim    trim        sf_cold          temp=0 vdd=1.62   16         fs_trimmed_ua = 10.008, fs_err_pct = 0.083, fs_here_ua = 10.13, fs_drift_pct = 1.22, trim_measurements = 2                                             
dac_trim    trim        sf_cold          temp=0 vdd=1.98   16         fs_trimmed_ua = 10.008, fs_err_pct = 0.083, fs_here_ua = 10.137, fs_drift_pct = 1.2819, trim_measurements = 2                                          
dac_trim    trim        sf_cold          temp=27 vdd=1.62  16         fs_trimmed_ua = 10.008, fs_err_pct = 0.083, fs_here_ua = 10.006, fs_drift_pct = -0.025978, trim_measurements = 2                                       
dac_trim    trim        sf_cold          temp=27 vdd=1.98  16         fs_trimmed_ua = 10.008, fs_err_pct = 0.083, fs_here_ua = 10.01, fs_drift_pct = 0.018984, trim_measurements = 2                                         
dac_trim    trim        sf_cold          temp=70 vdd=1.62  16         fs_trimmed_ua = 10.008, fs_err_pct = 0.083, fs_here_ua = 9.7799, fs_drift_pct = -2.282, trim_measurements = 2                                          
dac_trim    trim        sf_cold          temp=70 vdd=1.98  16         fs_trimmed_ua = 10.008, fs_err_pct = 0.083, fs_here_ua = 9.7826, fs_drift_pct = -2.2549, trim_measurements = 2                                         
dac_trim    trim        sf_hot           temp=0 vdd=1.62   16         fs_trimmed_ua = 10.008, fs_err_pct = 0.083, fs_here_ua = 10.13, fs_drift_pct = 1.22, trim_measurements = 2                                             
dac_trim    trim        sf_hot           temp=0 vdd=1.98   16         fs_trimmed_ua = 10.008, fs_err_pct = 0.083, fs_here_ua = 10.137, fs_drift_pct = 1.2819, trim_measurements = 2                                          
dac_trim    trim        sf_hot           temp=27 vdd=1.62  16         fs_trimmed_ua = 10.008, fs_err_pct = 0.083, fs_here_ua = 10.006, fs_drift_pct = -0.025978, trim_measurements = 2                                       
dac_trim    trim        sf_hot           temp=27 vdd=1.98  16         fs_trimmed_ua = 10.008, fs_err_pct = 0.083, fs_here_ua = 10.01, fs_drift_pct = 0.018984, trim_measurements = 2                                         
dac_trim    trim        sf_hot           temp=70 vdd=1.62  16         fs_trimmed_ua = 10.008, fs_err_pct = 0.083, fs_here_ua = 9.7799, fs_drift_pct = -2.282, trim_measurements = 2                                          
dac_trim    trim        sf_hot           temp=70 vdd=1.98  16         fs_trimmed_ua = 10.008, fs_err_pct = 0.083, fs_here_ua = 9.7826, fs_drift_pct = -2.2549, trim_measurements = 2                                         
dac_trim    trim        fs_cold          temp=0 vdd=1.62   16         fs_trimmed_ua = 10.01, fs_err_pct = 0.097, fs_here_ua = 10.133, fs_drift_pct = 1.2298, trim_measurements = 2                                           
dac_trim    trim        fs_cold          temp=0 vdd=1.98   16         fs_trimmed_ua = 10.01, fs_err_pct = 0.097, fs_here_ua = 10.137, fs_drift_pct = 1.2698, trim_measurements = 2                                           
dac_trim    trim        fs_cold          temp=27 vdd=1.62  16         fs_trimmed_ua = 10.01, fs_err_pct = 0.097, fs_here_ua = 10.008, fs_drift_pct = -0.019981, trim_measurements = 2                                        
dac_trim    trim        fs_cold          temp=27 vdd=1.98  16         fs_trimmed_ua = 10.01, fs_err_pct = 0.097, fs_here_ua = 10.011, fs_drift_pct = 0.010989, trim_measurements = 2                                         
dac_trim    trim        fs_cold          temp=70 vdd=1.62  16         fs_trimmed_ua = 10.01, fs_err_pct = 0.097, fs_here_ua = 9.7833, fs_drift_pct = -2.2618, trim_measurements = 2                                          
dac_trim    trim        fs_cold          temp=70 vdd=1.98  16         fs_trimmed_ua = 10.01, fs_err_pct = 0.097, fs_here_ua = 9.7858, fs_drift_pct = -2.2369, trim_measurements = 2                                          
dac_trim    trim        fs_hot           temp=0 vdd=1.62   16         fs_trimmed_ua = 10.01, fs_err_pct = 0.097, fs_here_ua = 10.133, fs_drift_pct = 1.2298, trim_measurements = 2                                           
dac_trim    trim        fs_hot           temp=0 vdd=1.98   16         fs_trimmed_ua = 10.01, fs_err_pct = 0.097, fs_here_ua = 10.137, fs_drift_pct = 1.2698, trim_measurements = 2                                           
dac_trim    trim        fs_hot           temp=27 vdd=1.62  16         fs_trimmed_ua = 10.01, fs_err_pct = 0.097, fs_here_ua = 10.008, fs_drift_pct = -0.019981, trim_measurements = 2                                        
dac_trim    trim        fs_hot           temp=27 vdd=1.98  16         fs_trimmed_ua = 10.01, fs_err_pct = 0.097, fs_here_ua = 10.011, fs_drift_pct = 0.010989, trim_measurements = 2                                         
dac_trim    trim        fs_hot           temp=70 vdd=1.62  16         fs_trimmed_ua = 10.01, fs_err_pct = 0.097, fs_here_ua = 9.7833, fs_drift_pct = -2.2618, trim_measurements = 2                                          
dac_trim    trim        fs_hot           temp=70 vdd=1.98  16         fs_trimmed_ua = 10.01, fs_err_pct = 0.097, fs_here_ua = 9.7858, fs_drift_pct = -2.2369, trim_measurements = 2                                          
dac_trim    trim        ff_cold_high     temp=0 vdd=1.62   17         fs_trimmed_ua = 10.025, fs_err_pct = 0.255, fs_here_ua = 10.149, fs_drift_pct = 1.2329, trim_measurements = 2                                          
dac_trim    trim        ff_cold_high     temp=0 vdd=1.98   17         fs_trimmed_ua = 10.025, fs_err_pct = 0.255, fs_here_ua = 10.154, fs_drift_pct = 1.2817, trim_measurements = 2                                          
dac_trim    trim        ff_cold_high     temp=27 vdd=1.62  17         fs_trimmed_ua = 10.025, fs_err_pct = 0.255, fs_here_ua = 10.023, fs_drift_pct = -0.020947, trim_measurements = 2                                       
dac_trim    trim        ff_cold_high     temp=27 vdd=1.98  17         fs_trimmed_ua = 10.025, fs_err_pct = 0.255, fs_here_ua = 10.027, fs_drift_pct = 0.013964, trim_measurements = 2                                        
dac_trim    trim        ff_cold_high     temp=70 vdd=1.62  17         fs_trimmed_ua = 10.025, fs_err_pct = 0.255, fs_here_ua = 9.7972, fs_drift_pct = -2.277, trim_measurements = 2                                          
dac_trim    trim        ff_cold_high     temp=70 vdd=1.98  17         fs_trimmed_ua = 10.025, fs_err_pct = 0.255, fs_here_ua = 9.799, fs_drift_pct = -2.2591, trim_measurements = 2                                          
dac_mirror  headroom    ss_cold          vdd=1.62          15         trim_error_abs_pct = 0.0866, vtop_t15_v = 0.4819, vtop_t31_v = 0.58791, headroom_mv = 63.831                                                           
dac_mirror  headroom    ff_hot           vdd=1.62          17         trim_error_abs_pct = 0.255, vtop_t17_v = 0.49389, vtop_t31_v = 0.58755, headroom_mv = 84.272                                                           
dac_mirror  headroom    ss_res_low_cold  vdd=1.62          2          trim_error_abs_pct = 0.3908, vtop_t2_v = 0.41004, vtop_t31_v = 0.58814, headroom_mv = 64.592                                                           
dac_mirror  headroom    ss_res_low_hot   vdd=1.62          2          trim_error_abs_pct = 0.3908, vtop_t2_v = 0.41003, vtop_t31_v = 0.58783, headroom_mv = 99.418                                                           
dac_mirror  headroom    ff_res_high_hot  vdd=1.62          27         trim_error_abs_pct = 0.2127, vtop_t27_v = 0.55905, vtop_t31_v = 0.58745, headroom_mv = 83.336                                                          
dac_mirror  headroom    sf_cold          vdd=1.62          16         trim_error_abs_pct = 0.083, vtop_t16_v = 0.48794, vtop_t31_v = 0.58791, headroom_mv = 57.533                                                           
dac_mirror  headroom    sf_hot           vdd=1.62          16         trim_error_abs_pct = 0.083, vtop_t16_v = 0.48784, vtop_t31_v = 0.58761, headroom_mv = 87.648                                                           
dac_mirror  headroom    fs_cold          vdd=1.62          16         trim_error_abs_pct = 0.097, vtop_t16_v = 0.48789, vtop_t31_v = 0.58784, headroom_mv = 61.237                                                           
dac_mirror  headroom    fs_hot           vdd=1.62          16         trim_error_abs_pct = 0.097, vtop_t16_v = 0.48771, vtop_t31_v = 0.58741, headroom_mv = 52.141                                                           
dac_mirror  headroom    ff_cold_high     vdd=1.62          17         trim_error_abs_pct = 0.255, vtop_t17_v = 0.49401, vtop_t31_v = 0.58787, headroom_mv = 53.982                                                           
dac_drive   settle      ss_cold          -                 15         trim_error_abs_pct = 0.0866, vout_255_op_v = 0.49432, vout_255_v = 0.49431, t_settle_us = 1.3902, glitch_peak_lsb = 0.086821, glitch_area_pvs = 0.10415
dac_drive   settle      ff_hot           -                 17         trim_error_abs_pct = 0.255, vout_255_op_v = 0.51014, vout_255_v = 0.51013, t_settle_us = 1.4442, glitch_peak_lsb = 0.081049, glitch_area_pvs = 0.088855
dac_drive   settle      ss_res_low_cold  -                 2          trim_error_abs_pct = 0.3908, vout_255_op_v = 0.49587, vout_255_v = 0.49584, t_settle_us = 1.3788, glitch_peak_lsb = 0.087084, glitch_area_pvs = 0.10415
dac_drive   settle      ss_res_low_hot   -                 2          trim_error_abs_pct = 0.3908, vout_255_op_v = 0.5132, vout_255_v = 0.51317, t_settle_us = 1.7114, glitch_peak_lsb = 0.081945, glitch_area_pvs = 0.098598
dac_drive   settle      ff_res_high_hot  -                 27         trim_error_abs_pct = 0.2127, vout_255_op_v = 0.51255, vout_255_v = 0.51257, t_settle_us = 1.41, glitch_peak_lsb = 0.081445, glitch_area_pvs = 0.088848 
dac_drive   settle      sf_cold          -                 16         trim_error_abs_pct = 0.083, vout_255_op_v = 0.49348, vout_255_v = 0.49345, t_settle_us = 1.6223, glitch_peak_lsb = 0.095425, glitch_area_pvs = 0.10389 
dac_drive   settle      sf_hot           -                 16         trim_error_abs_pct = 0.083, vout_255_op_v = 0.51101, vout_255_v = 0.511, t_settle_us = 1.477, glitch_peak_lsb = 0.090993, glitch_area_pvs = 0.095829   
dac_drive   settle      fs_cold          -                 16         trim_error_abs_pct = 0.097, vout_255_op_v = 0.49336, vout_255_v = 0.49335, t_settle_us = 1.3933, glitch_peak_lsb = 0.079709, glitch_area_pvs = 0.10119 
dac_drive   settle      fs_hot           -                 16         trim_error_abs_pct = 0.097, vout_255_op_v = 0.51083, vout_255_v = 0.51084, t_settle_us = 1.4501, glitch_peak_lsb = 0.078186, glitch_area_pvs = 0.095346
dac_drive   settle      ff_cold_high     -                 17         trim_error_abs_pct = 0.255, vout_255_op_v = 0.4923, vout_255_v = 0.49225, t_settle_us = 2.5063, glitch_peak_lsb = 0.095823, glitch_area_pvs = 0.094023 
dac_array   compliance  ss_cold          -                 15         trim_error_abs_pct = 0.0866, vout_255_v = 0.49432, di_lsb = 0.045259                                                                                   
dac_array   compliance  ff_hot           -                 17         trim_error_abs_pct = 0.255, vout_255_v = 0.51014, di_lsb = 0.061079                                                                                    
dac_array   compliance  ss_res_low_cold  -                 2          trim_error_abs_pct = 0.3908, vout_255_v = 0.49587, di_lsb = 0.045511                                                                                   
dac_array   compliance  ss_res_low_hot   -                 2          trim_error_abs_pct = 0.3908, vout_255_v = 0.5132, di_lsb = 0.071065                                                                                    
dac_array   compliance  ff_res_high_hot  -                 27         trim_error_abs_pct = 0.2127, vout_255_v = 0.51256, di_lsb = 0.060406                                                                                   
dac_array   compliance  sf_cold          -                 16         trim_error_abs_pct = 0.083, vout_255_v = 0.49348, di_lsb = 0.062412                                                                                    
dac_array   compliance  sf_hot           -                 16         trim_error_abs_pct = 0.083, vout_255_v = 0.51101, di_lsb = 0.064026                                                                                    
dac_array   compliance  fs_cold          -                 16         trim_error_abs_pct = 0.097, vout_255_v = 0.49336, di_lsb = 0.042683                                                                                    
dac_array   compliance  fs_hot           -                 16         trim_error_abs_pct = 0.097, vout_255_v = 0.51084, di_lsb = 0.050563                                                                                    
dac_array   compliance  ff_cold_high     -                 17         trim_error_abs_pct = 0.255, vout_255_v = 0.4923, di_lsb = 0.06749                                                                                      
==========  ==========  ===============  ================  =========  =======================================================================================================================================================

Rows at the crossings
---------------------

signoff's judgement of each bench's rows against the specification's limits, over the
crossings only:

- startup: startup, met on the schematic: 33.6379 us (at most 50) at fs_cold; 10 values from 20.065 to 33.638
- startup: startup_excursion, met on the schematic: 1.21674 mV (at most 300) at sf_hot; 10 values from 0.17146 to 1.2167
- ota_loop: ota_phase_margin, met on the schematic: 83.3522 deg (at least 55) at ss_res_low_hot; 10 values from 83.352 to 87.501
- trim: fs_trimmed, met on the schematic: -0.3908 % (at least -1.5, at most 1.5) at ss_res_low_cold temp=27 vdd=1.8; 10 values from -0.3908 to 0.255
- trim: fs_drift, met on the schematic: -2.3045 % (at least -4, at most 4) at ff_res_high_hot temp=70 vdd=1.62; 60 values from -2.3045 to 1.3025
- headroom: headroom, met on the schematic: 52.1407 mV (at least 50) at fs_hot vdd=1.62; 10 values from 52.141 to 99.418
- settle: settling, met on the schematic: 2.50633 us (at most 5) at ff_cold_high; 10 values from 1.3788 to 2.5063
- settle: glitch_peak, met on the schematic: 0.0958229 LSB (at most 1) at ff_cold_high; 10 values from 0.078186 to 0.095823
- settle: glitch_area, met on the schematic: 0.104154 pV.s (at most 1) at ss_cold; 10 values from 0.088848 to 0.10415
- compliance: compliance, met on the schematic: 0.0710645 LSB (at most 0.5) at ss_res_low_hot; 10 values from 0.042683 to 0.071065

Commands
--------

::

   signoff sim crossings/crossings.toml startup --corner ss_cold,ff_hot,ss_res_low_cold,ss_res_low_hot,ff_res_high_hot,sf_cold,sf_hot,fs_cold,fs_hot,ff_cold_high --samples 0 -j 8 --out build/crossings/startup    # finished 2026-12-24 09:13
   signoff sim crossings/crossings.toml ota_loop --corner ss_cold,ff_hot,ss_res_low_cold,ss_res_low_hot,ff_res_high_hot,sf_cold,sf_hot,fs_cold,fs_hot,ff_cold_high --samples 0 -j 8 --out build/crossings/ota_loop    # finished 2026-12-24 07:06
   signoff sim crossings/crossings.toml trim --corner ss_cold,ff_hot,ss_res_low_cold,ss_res_low_hot,ff_res_high_hot,sf_cold,sf_hot,fs_cold,fs_hot,ff_cold_high --samples 0 -j 8 --out build/crossings/trim    # finished 2026-12-24 07:12
   signoff sim crossings/crossings.toml headroom --corner ss_cold,ff_hot,ss_res_low_cold,ss_res_low_hot,ff_res_high_hot,sf_cold,sf_hot,fs_cold,fs_hot,ff_cold_high --samples 0 -j 8 --out build/crossings/headroom    # finished 2026-12-24 07:13
   signoff sim crossings/crossings.toml settle --corner ss_cold,ff_hot,ss_res_low_cold,ss_res_low_hot,ff_res_high_hot,sf_cold,sf_hot,fs_cold,fs_hot,ff_cold_high --samples 0 -j 8 --out build/crossings/settle    # finished 2026-12-24 09:16
   signoff sim crossings/crossings.toml compliance --corner ss_cold,ff_hot,ss_res_low_cold,ss_res_low_hot,ff_res_high_hot,sf_cold,sf_hot,fs_cold,fs_hot,ff_cold_high --samples 0 -j 8 --out build/crossings/compliance    # finished 2026-12-24 07:21
