* monitor: the self-test's three window comparators. One threshold string and six
* comparators; a node is inside its window when x_lo = 1 and x_hi = 0.
*   r_lo = VREF > t3 (n)   r_hi = VREF > t6 (n)
*   a_lo = VA   > t2 (p)   a_hi = VA   > t5 (n)
*   g_lo = VG   > t1 (p)   g_hi = VG   > t4 (n)
* Every comparator input is a gate; every comparator and the string are off with MON_EN = 0.
* HC = 1 (the high-edge check) holds the string's t3 at VSS and lowers every tap above it, so
* that VREF and VA read above their high edges (cells/win_string.spice).
* Uses win_string, win_comp_p and win_comp_n (cells/win_*.spice).
.subckt monitor VDD VSS MON_EN IB VREF VA VG r_lo r_hi a_lo a_hi g_lo g_hi HC
XS VDD VSS MON_EN t1 t2 t3 t4 t5 t6 HC win_string
XCRL VDD VSS VREF t3 IB MON_EN r_lo win_comp_n
XCRH VDD VSS VREF t6 IB MON_EN r_hi win_comp_n
XCAL VDD VSS VA   t2 IB MON_EN a_lo win_comp_p
XCAH VDD VSS VA   t5 IB MON_EN a_hi win_comp_n
XCGL VDD VSS VG   t1 IB MON_EN g_lo win_comp_p
XCGH VDD VSS VG   t4 IB MON_EN g_hi win_comp_n
.ends monitor
