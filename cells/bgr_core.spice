* bgr_core: current-mode bandgap core of Thule-ref (Banba type)
*   I = dVBE/R1 + VBE/R2 in each of the A and B legs; VREF = I * R3 (third mirror leg).
*   Every resistor is a series string of equal units, so every ratio is a unit count:
*   R1 = 5 units, R2a = R2b = 49 units, R3 = 40 units.
*   R2/R1 = 9.8 is the PTAT gain: with it the box curve peaks near 25 to 35 C, the middle of
*   -40 to 105 C, at the five sign-off corners (tc bench, 20 to 32 ppm/C). With the mirror
*   uncascoded it took 51 units: the VREF leg lost current to its own output conductance as VA
*   fell with temperature, a negative TC that the cascodes removed; at 51 units the cascoded
*   mirror's curve peaked near 90 to 100 C (54 to 64 ppm/C). Each unit of R2 moves the peak by
*   about 28 C (docs/failures.md). R3/R2 = 40/49 sets VREF = 1.005 V at tt, 27 C (vref bench).
*   R2a and R2b are tapped 29 units from the bottom: OPNT = k*VA, OPP = k*VB with k = 29/49 = 0.59,
*   so the op-amp's input common mode is 0.30 to 0.50 V over corners (design review R2).
*   The unit: the kit's drawn res_high_po of 1.41 um width, l = 20.3 um: 325 ohm/sq body (4.74
*   kohm) plus the heads (0.22 kohm), 4.96 kohm nominal, the same as the 0.69 x 9.4 um unit before
*   it, so every current and VREF stay as they were. Why 1.41 um: VREF's mismatch is mostly the
*   R2a/R2b tap ratio (29 of 49 units), about 27 mV of VREF for 1% between the two strings' ratios
*   (schematic, tt). In the kit's model a unit's body draws 2.06%um/sqrt(W L) and its heads
*   6.3%/sqrt(W um), whatever their length; at a fixed string resistance the body's share of the
*   ratio's sigma goes as 1/W and the heads' as 1/(W sqrt(L)). One unit draws 0.44% (body 18
*   ohm, heads 12 ohm) against 0.98% for the 0.69 um unit (37 and 31 ohm): the resistors' part
*   of VREF's sigma falls from about 11 to about 5 mV. The next width, 2.85 um, would take four
*   times the area again for the last 5 mV. Every resistor keeps the one unit, so that R2/R1 and
*   R3/R2 stay unit counts over process and temperature (the heads' share of a unit, 4.5%, has
*   no temperature coefficient in the kit's model and cancels in every ratio).
*   All 143 units are one array (layout: R2a and R2b interleaved unit by unit, dummy bars at the
*   ends of every row).
*   Ports: VA (Q1 emitter, mirror leg A), VB (R1 top, mirror leg B), VREF (R3 top, VREF leg),
*   OPNT (tap of R2a), OPP (tap of R2b), VSS.
.subckt bgr_core VA VB VREF OPNT OPP VSS
* Q1: one pnp at unit emitter area (the kit's 3.4 x 3.4 um device, a fixed size); diode-connected,
* base and collector on the substrate.
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
* Q2: eight single instances (ratio 1:8 gives dVBE = VT ln 8 = 54 mV at 27 C); separate instances
* so that each draws its own mismatch and the array is drawn common-centroid around Q1.
XQ2_1 VSS VSS VC sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 VSS VSS VC sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 VSS VSS VC sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 VSS VSS VC sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 VSS VSS VC sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 VSS VSS VC sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 VSS VSS VC sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 VSS VSS VC sky130_fd_pr__pnp_05v5_W3p40L3p40
* R1: 5 units (24.8 kohm) from VB to the Q2 emitters: PTAT current dVBE/R1 = 2.2 uA at 27 C.
XR1_1 VB r1_1 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR1_2 r1_1 r1_2 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR1_3 r1_2 r1_3 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR1_4 r1_3 r1_4 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR1_5 r1_4 VC VSS sky130_fd_pr__res_high_po_1p41 l=20.3
* R2a: 49 units (243 kohm) from VA to VSS: CTAT current VBE/R2 = 2.9 uA at 27 C. Tap: OPNT,
* 29 units from the bottom.
XR2A_1 VA r2a_1 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_2 r2a_1 r2a_2 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_3 r2a_2 r2a_3 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_4 r2a_3 r2a_4 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_5 r2a_4 r2a_5 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_6 r2a_5 r2a_6 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_7 r2a_6 r2a_7 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_8 r2a_7 r2a_8 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_9 r2a_8 r2a_9 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_10 r2a_9 r2a_10 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_11 r2a_10 r2a_11 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_12 r2a_11 r2a_12 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_13 r2a_12 r2a_13 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_14 r2a_13 r2a_14 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_15 r2a_14 r2a_15 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_16 r2a_15 r2a_16 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_17 r2a_16 r2a_17 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_18 r2a_17 r2a_18 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_19 r2a_18 r2a_19 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_20 r2a_19 OPNT VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_21 OPNT r2a_21 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_22 r2a_21 r2a_22 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_23 r2a_22 r2a_23 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_24 r2a_23 r2a_24 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_25 r2a_24 r2a_25 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_26 r2a_25 r2a_26 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_27 r2a_26 r2a_27 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_28 r2a_27 r2a_28 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_29 r2a_28 r2a_29 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_30 r2a_29 r2a_30 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_31 r2a_30 r2a_31 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_32 r2a_31 r2a_32 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_33 r2a_32 r2a_33 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_34 r2a_33 r2a_34 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_35 r2a_34 r2a_35 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_36 r2a_35 r2a_36 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_37 r2a_36 r2a_37 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_38 r2a_37 r2a_38 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_39 r2a_38 r2a_39 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_40 r2a_39 r2a_40 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_41 r2a_40 r2a_41 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_42 r2a_41 r2a_42 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_43 r2a_42 r2a_43 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_44 r2a_43 r2a_44 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_45 r2a_44 r2a_45 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_46 r2a_45 r2a_46 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_47 r2a_46 r2a_47 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_48 r2a_47 r2a_48 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2A_49 r2a_48 VSS VSS sky130_fd_pr__res_high_po_1p41 l=20.3
* R2b: 49 units from VB to VSS, the same string as R2a. Tap: OPP, 29 units from the bottom.
XR2B_1 VB r2b_1 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_2 r2b_1 r2b_2 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_3 r2b_2 r2b_3 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_4 r2b_3 r2b_4 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_5 r2b_4 r2b_5 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_6 r2b_5 r2b_6 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_7 r2b_6 r2b_7 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_8 r2b_7 r2b_8 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_9 r2b_8 r2b_9 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_10 r2b_9 r2b_10 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_11 r2b_10 r2b_11 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_12 r2b_11 r2b_12 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_13 r2b_12 r2b_13 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_14 r2b_13 r2b_14 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_15 r2b_14 r2b_15 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_16 r2b_15 r2b_16 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_17 r2b_16 r2b_17 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_18 r2b_17 r2b_18 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_19 r2b_18 r2b_19 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_20 r2b_19 OPP VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_21 OPP r2b_21 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_22 r2b_21 r2b_22 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_23 r2b_22 r2b_23 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_24 r2b_23 r2b_24 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_25 r2b_24 r2b_25 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_26 r2b_25 r2b_26 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_27 r2b_26 r2b_27 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_28 r2b_27 r2b_28 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_29 r2b_28 r2b_29 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_30 r2b_29 r2b_30 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_31 r2b_30 r2b_31 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_32 r2b_31 r2b_32 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_33 r2b_32 r2b_33 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_34 r2b_33 r2b_34 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_35 r2b_34 r2b_35 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_36 r2b_35 r2b_36 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_37 r2b_36 r2b_37 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_38 r2b_37 r2b_38 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_39 r2b_38 r2b_39 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_40 r2b_39 r2b_40 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_41 r2b_40 r2b_41 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_42 r2b_41 r2b_42 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_43 r2b_42 r2b_43 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_44 r2b_43 r2b_44 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_45 r2b_44 r2b_45 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_46 r2b_45 r2b_46 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_47 r2b_46 r2b_47 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_48 r2b_47 r2b_48 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR2B_49 r2b_48 VSS VSS sky130_fd_pr__res_high_po_1p41 l=20.3
* R3: 40 units (198 kohm) from VREF to VSS.
XR3_1 VREF r3_1 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_2 r3_1 r3_2 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_3 r3_2 r3_3 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_4 r3_3 r3_4 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_5 r3_4 r3_5 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_6 r3_5 r3_6 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_7 r3_6 r3_7 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_8 r3_7 r3_8 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_9 r3_8 r3_9 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_10 r3_9 r3_10 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_11 r3_10 r3_11 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_12 r3_11 r3_12 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_13 r3_12 r3_13 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_14 r3_13 r3_14 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_15 r3_14 r3_15 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_16 r3_15 r3_16 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_17 r3_16 r3_17 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_18 r3_17 r3_18 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_19 r3_18 r3_19 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_20 r3_19 r3_20 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_21 r3_20 r3_21 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_22 r3_21 r3_22 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_23 r3_22 r3_23 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_24 r3_23 r3_24 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_25 r3_24 r3_25 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_26 r3_25 r3_26 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_27 r3_26 r3_27 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_28 r3_27 r3_28 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_29 r3_28 r3_29 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_30 r3_29 r3_30 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_31 r3_30 r3_31 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_32 r3_31 r3_32 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_33 r3_32 r3_33 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_34 r3_33 r3_34 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_35 r3_34 r3_35 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_36 r3_35 r3_36 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_37 r3_36 r3_37 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_38 r3_37 r3_38 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_39 r3_38 r3_39 VSS sky130_fd_pr__res_high_po_1p41 l=20.3
XR3_40 r3_39 VSS VSS sky130_fd_pr__res_high_po_1p41 l=20.3
* XCFA, XCFB: speed-up capacitors across the upper part of each R2 string (VA to OPNT, VB to
* OPP), four MIM squares of 30 x 30 um each (about 7.3 pF a side). The op-amp's input pair
* (1600 um2 a device) puts a few pF on each tap, whose source resistance is the string's two
* parts in parallel (about 60 kohm): a pole near 0.25 us that the loop carries in small signal
* but that, when the loop slews at the start-up, lets VG run on 20 to 30 mV past its working
* point before the taps see the core: VREF peaked at 1.10 V (ss, res low, 105 C, 1.98 V, 10 us
* ramp) and 1.067 V (ff_hot, one seed of 20) on the extracted leaves. With the taps fed through
* these capacitors (C_top about C_in x R_bottom / R_top) the divider follows VA and VB at once.
* Three squares a side (about 5.5 pF) left 1.058 V at that crossing, four give 1.047 V (crossing
* runs of the drawn leaves, extracted); a fifth would give about 1.040 V (startup bench with the
* capacitance added to the extracted netlist); docs/startup.md has the runs. Top plate (c0) on the
* tap, bottom plate (c1, with its capacitance to the substrate) on VA or VB, which are
* low-impedance nodes.
XCFA1 OPNT VA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFA2 OPNT VA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFA3 OPNT VA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFA4 OPNT VA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFB1 OPP VB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFB2 OPP VB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFB3 OPP VB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFB4 OPP VB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bgr_core
