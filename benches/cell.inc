* electrochemical cell, Randles model: 1 kOhm solution resistance and 10 nF at each electrode
.subckt tousca_cell WE RE CE rct_we=1e12
rs_we WE we_dl 1k
cdl_we we_dl sol 10n
rct_we we_dl sol {rct_we}
rs_re RE re_dl 1k
cdl_re re_dl sol 10n
rct_re re_dl sol 100meg
rs_ce CE ce_dl 1k
cdl_ce ce_dl sol 10n
rct_ce ce_dl sol 10k
.ends tousca_cell
