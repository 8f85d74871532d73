* VREF_WE and VREF_RE through the 10 kOhm source resistance of the bench
vref_we_src vref_we_s 0 1.3
rref_we vref_we_s vref_we 10k
vref_re_src vref_re_s 0 0.65
rref_re vref_re_s vref_re 10k
