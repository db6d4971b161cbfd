xload vout 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
