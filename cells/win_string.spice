* win_string: the monitors' threshold string. One res_high_po string of 100 equal units
* from VDD through a pfet_01v8 header to VSS; the header is off in normal mode, so
* the string draws no current and every tap sits at VSS. Tap fraction = units below / 100.
*
* Unit counts (from VSS up). A count is changed by moving unit lines between the
* segment blocks below; each block's internal nodes are local (sK_i), its ends are taps.
*   segment      units  tap fraction  edge
*   VSS  - t1      12   t1 = 0.12 VDD  VG low
*   t1   - t2      10   t2 = 0.22 VDD  VA low
*   t2   - t3      23   t3 = 0.45 VDD  VREF low
*   t3   - t4       8   t4 = 0.53 VDD  VG high
*   t4   - t5       3   t5 = 0.56 VDD  VA high
*   t5   - t6      12   t6 = 0.68 VDD  VREF high
*   t6   - top     32   top = 1.00 VDD  header
*   total         100
* VG's low edge is 0.12 VDD: VG sits at 0.234 V at the crossing sf, res low, -40 C, 1.62 V (the
* mirror's largest VSG), which left 24 mV to a 0.13 VDD edge; 0.12 VDD leaves about 40 mV.
*
* Unit: w=2 l=10, 325 ohm/sq body (about 1.67 kohm) plus a head of about 160 ohm:
* about 1.83 kohm, 183 kohm in all, 9.8 uA at 1.8 V. w*l = 20 um2 gives a unit sigma of
* 2.06%/sqrt(20) = 0.46%, so a tap fraction's sigma is 0.46% * sqrt(f(1-f)/100) <= 0.023%
* of VDD (0.4 mV). Every unit is its own instance so that each draws its own mismatch.
* The header's drop (about 1 mV at 10 uA) lowers each tap by f times that drop.

* HC (the sequencer's high-edge check, design review R22): an nfet holds t3 at VSS. The 55
* units above it then set t4 to 8/55, t5 to 11/55 and t6 to 23/55 of VDD: VA's high edge about
* 0.20 VDD and VREF's about 0.42 VDD. benches/hc_switch.sp (the string alone, schematic,
* 2026-12-26): t5 0.405 V and t6 0.834 V at ff, 105 C, 1.98 V, under VA's lowest of about
* 0.56 V at 105 C (the model bench's fit at tt) and VREF's window of 0.94 V, so a good part reads
* a_hi = r_hi = 1; the string draws 16.6 to 18.8 uA while HC is high (8 us of the self-test).

.subckt win_string VDD VSS MON_EN t1 t2 t3 t4 t5 t6 HC
* HC switch: w=4 l=0.5 holds t3 at 7.3 mV (ss, -40 C, 1.62 V) to 11.3 mV (ff, 105 C, 1.98 V)
* with the string's current through it (benches/hc_switch.sp, the run above); l=0.5 rather than
* 0.15 keeps its leakage off small: it moves t3 by 2 uV at ff, 105 C, 1.98 V (the same deck
* against a copy of the string without XMHC).
XMHC t3 HC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MON_EN inverter for the header gate (logic-sized, no static current)
XMIN enb MON_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP enb MON_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* header: pfet_01v8 (an lvt header leaks up to 6 uA into the string at ff, 105 C);
* w=80 l=0.35 gives 110 ohm on at ss, -40 C, 1.62 V: about 1 mV at 10 uA (0.07% of VDD)
XMH top enb VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
* segment 1: VSS - t1, 12 units
XR001 s1_1 VSS VSS sky130_fd_pr__res_high_po w=2 l=10
XR002 s1_2 s1_1 VSS sky130_fd_pr__res_high_po w=2 l=10
XR003 s1_3 s1_2 VSS sky130_fd_pr__res_high_po w=2 l=10
XR004 s1_4 s1_3 VSS sky130_fd_pr__res_high_po w=2 l=10
XR005 s1_5 s1_4 VSS sky130_fd_pr__res_high_po w=2 l=10
XR006 s1_6 s1_5 VSS sky130_fd_pr__res_high_po w=2 l=10
XR007 s1_7 s1_6 VSS sky130_fd_pr__res_high_po w=2 l=10
XR008 s1_8 s1_7 VSS sky130_fd_pr__res_high_po w=2 l=10
XR009 s1_9 s1_8 VSS sky130_fd_pr__res_high_po w=2 l=10
XR010 s1_10 s1_9 VSS sky130_fd_pr__res_high_po w=2 l=10
XR011 s1_11 s1_10 VSS sky130_fd_pr__res_high_po w=2 l=10
XR012 t1 s1_11 VSS sky130_fd_pr__res_high_po w=2 l=10
* segment 2: t1 - t2, 10 units
XR013 s2_0 t1 VSS sky130_fd_pr__res_high_po w=2 l=10
XR014 s2_1 s2_0 VSS sky130_fd_pr__res_high_po w=2 l=10
XR015 s2_2 s2_1 VSS sky130_fd_pr__res_high_po w=2 l=10
XR016 s2_3 s2_2 VSS sky130_fd_pr__res_high_po w=2 l=10
XR017 s2_4 s2_3 VSS sky130_fd_pr__res_high_po w=2 l=10
XR018 s2_5 s2_4 VSS sky130_fd_pr__res_high_po w=2 l=10
XR019 s2_6 s2_5 VSS sky130_fd_pr__res_high_po w=2 l=10
XR020 s2_7 s2_6 VSS sky130_fd_pr__res_high_po w=2 l=10
XR021 s2_8 s2_7 VSS sky130_fd_pr__res_high_po w=2 l=10
XR022 t2 s2_8 VSS sky130_fd_pr__res_high_po w=2 l=10
* segment 3: t2 - t3, 23 units
XR023 s3_1 t2 VSS sky130_fd_pr__res_high_po w=2 l=10
XR024 s3_2 s3_1 VSS sky130_fd_pr__res_high_po w=2 l=10
XR025 s3_3 s3_2 VSS sky130_fd_pr__res_high_po w=2 l=10
XR026 s3_4 s3_3 VSS sky130_fd_pr__res_high_po w=2 l=10
XR027 s3_5 s3_4 VSS sky130_fd_pr__res_high_po w=2 l=10
XR028 s3_6 s3_5 VSS sky130_fd_pr__res_high_po w=2 l=10
XR029 s3_7 s3_6 VSS sky130_fd_pr__res_high_po w=2 l=10
XR030 s3_8 s3_7 VSS sky130_fd_pr__res_high_po w=2 l=10
XR031 s3_9 s3_8 VSS sky130_fd_pr__res_high_po w=2 l=10
XR032 s3_10 s3_9 VSS sky130_fd_pr__res_high_po w=2 l=10
XR033 s3_11 s3_10 VSS sky130_fd_pr__res_high_po w=2 l=10
XR034 s3_12 s3_11 VSS sky130_fd_pr__res_high_po w=2 l=10
XR035 s3_13 s3_12 VSS sky130_fd_pr__res_high_po w=2 l=10
XR036 s3_14 s3_13 VSS sky130_fd_pr__res_high_po w=2 l=10
XR037 s3_15 s3_14 VSS sky130_fd_pr__res_high_po w=2 l=10
XR038 s3_16 s3_15 VSS sky130_fd_pr__res_high_po w=2 l=10
XR039 s3_17 s3_16 VSS sky130_fd_pr__res_high_po w=2 l=10
XR040 s3_18 s3_17 VSS sky130_fd_pr__res_high_po w=2 l=10
XR041 s3_19 s3_18 VSS sky130_fd_pr__res_high_po w=2 l=10
XR042 s3_20 s3_19 VSS sky130_fd_pr__res_high_po w=2 l=10
XR043 s3_21 s3_20 VSS sky130_fd_pr__res_high_po w=2 l=10
XR044 s3_22 s3_21 VSS sky130_fd_pr__res_high_po w=2 l=10
XR045 t3 s3_22 VSS sky130_fd_pr__res_high_po w=2 l=10
* segment 4: t3 - t4, 8 units
XR046 s4_1 t3 VSS sky130_fd_pr__res_high_po w=2 l=10
XR047 s4_2 s4_1 VSS sky130_fd_pr__res_high_po w=2 l=10
XR048 s4_3 s4_2 VSS sky130_fd_pr__res_high_po w=2 l=10
XR049 s4_4 s4_3 VSS sky130_fd_pr__res_high_po w=2 l=10
XR050 s4_5 s4_4 VSS sky130_fd_pr__res_high_po w=2 l=10
XR051 s4_6 s4_5 VSS sky130_fd_pr__res_high_po w=2 l=10
XR052 s4_7 s4_6 VSS sky130_fd_pr__res_high_po w=2 l=10
XR053 t4 s4_7 VSS sky130_fd_pr__res_high_po w=2 l=10
* segment 5: t4 - t5, 3 units
XR054 s5_1 t4 VSS sky130_fd_pr__res_high_po w=2 l=10
XR055 s5_2 s5_1 VSS sky130_fd_pr__res_high_po w=2 l=10
XR056 t5 s5_2 VSS sky130_fd_pr__res_high_po w=2 l=10
* segment 6: t5 - t6, 12 units
XR057 s6_1 t5 VSS sky130_fd_pr__res_high_po w=2 l=10
XR058 s6_2 s6_1 VSS sky130_fd_pr__res_high_po w=2 l=10
XR059 s6_3 s6_2 VSS sky130_fd_pr__res_high_po w=2 l=10
XR060 s6_4 s6_3 VSS sky130_fd_pr__res_high_po w=2 l=10
XR061 s6_5 s6_4 VSS sky130_fd_pr__res_high_po w=2 l=10
XR062 s6_6 s6_5 VSS sky130_fd_pr__res_high_po w=2 l=10
XR063 s6_7 s6_6 VSS sky130_fd_pr__res_high_po w=2 l=10
XR064 s6_8 s6_7 VSS sky130_fd_pr__res_high_po w=2 l=10
XR065 s6_9 s6_8 VSS sky130_fd_pr__res_high_po w=2 l=10
XR066 s6_10 s6_9 VSS sky130_fd_pr__res_high_po w=2 l=10
XR067 s6_11 s6_10 VSS sky130_fd_pr__res_high_po w=2 l=10
XR068 t6 s6_11 VSS sky130_fd_pr__res_high_po w=2 l=10
* segment 7: t6 - top, 32 units
XR069 s7_1 t6 VSS sky130_fd_pr__res_high_po w=2 l=10
XR070 s7_2 s7_1 VSS sky130_fd_pr__res_high_po w=2 l=10
XR071 s7_3 s7_2 VSS sky130_fd_pr__res_high_po w=2 l=10
XR072 s7_4 s7_3 VSS sky130_fd_pr__res_high_po w=2 l=10
XR073 s7_5 s7_4 VSS sky130_fd_pr__res_high_po w=2 l=10
XR074 s7_6 s7_5 VSS sky130_fd_pr__res_high_po w=2 l=10
XR075 s7_7 s7_6 VSS sky130_fd_pr__res_high_po w=2 l=10
XR076 s7_8 s7_7 VSS sky130_fd_pr__res_high_po w=2 l=10
XR077 s7_9 s7_8 VSS sky130_fd_pr__res_high_po w=2 l=10
XR078 s7_10 s7_9 VSS sky130_fd_pr__res_high_po w=2 l=10
XR079 s7_11 s7_10 VSS sky130_fd_pr__res_high_po w=2 l=10
XR080 s7_12 s7_11 VSS sky130_fd_pr__res_high_po w=2 l=10
XR081 s7_13 s7_12 VSS sky130_fd_pr__res_high_po w=2 l=10
XR082 s7_14 s7_13 VSS sky130_fd_pr__res_high_po w=2 l=10
XR083 s7_15 s7_14 VSS sky130_fd_pr__res_high_po w=2 l=10
XR084 s7_16 s7_15 VSS sky130_fd_pr__res_high_po w=2 l=10
XR085 s7_17 s7_16 VSS sky130_fd_pr__res_high_po w=2 l=10
XR086 s7_18 s7_17 VSS sky130_fd_pr__res_high_po w=2 l=10
XR087 s7_19 s7_18 VSS sky130_fd_pr__res_high_po w=2 l=10
XR088 s7_20 s7_19 VSS sky130_fd_pr__res_high_po w=2 l=10
XR089 s7_21 s7_20 VSS sky130_fd_pr__res_high_po w=2 l=10
XR090 s7_22 s7_21 VSS sky130_fd_pr__res_high_po w=2 l=10
XR091 s7_23 s7_22 VSS sky130_fd_pr__res_high_po w=2 l=10
XR092 s7_24 s7_23 VSS sky130_fd_pr__res_high_po w=2 l=10
XR093 s7_25 s7_24 VSS sky130_fd_pr__res_high_po w=2 l=10
XR094 s7_26 s7_25 VSS sky130_fd_pr__res_high_po w=2 l=10
XR095 s7_27 s7_26 VSS sky130_fd_pr__res_high_po w=2 l=10
XR096 s7_28 s7_27 VSS sky130_fd_pr__res_high_po w=2 l=10
XR097 s7_29 s7_28 VSS sky130_fd_pr__res_high_po w=2 l=10
XR098 s7_30 s7_29 VSS sky130_fd_pr__res_high_po w=2 l=10
XR099 s7_31 s7_30 VSS sky130_fd_pr__res_high_po w=2 l=10
XR100 top s7_31 VSS sky130_fd_pr__res_high_po w=2 l=10
.ends win_string
