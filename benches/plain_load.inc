* vout into a plain 2 pF cap_cmim in place of the converter's switched DAC
xload vout 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
