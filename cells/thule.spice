* thule: the Thule-ref IP, top level. The reference (bgr), the window monitor (monitor) and the
* self-test sequencer (thule_seq, its synthesised sky130_fd_sc_hd netlist in transistors, built
* by `make seq` into build/seq/thule_seq.spice).
* Ports (architecture, top thule): VDD VSS VREF CLK RST_N START BUSY DONE PASS.
*
* thule_analog holds everything but the sequencer, with the nets between them as ports, so that
* the gate view of the top (cells/thule_dig.spice) shares it node for node.
.subckt thule_analog VDD VSS VREF r_lo r_hi a_lo a_hi g_lo g_hi MON_EN TM TS0 HC
Xbgr VDD VSS VREF VA VG TM TS0 MON_EN IBN bgr
Xmon VDD VSS MON_EN IBN VREF VA VG r_lo r_hi a_lo a_hi g_lo g_hi HC monitor
* Estimated wire loads (not drawn yet): the six comparator bits and the three commands run
* between the analog blocks and the logic, about 100 um each (HC, the fourth, too).
CW_rlo r_lo VSS 10f
CW_rhi r_hi VSS 10f
CW_alo a_lo VSS 10f
CW_ahi a_hi VSS 10f
CW_glo g_lo VSS 10f
CW_ghi g_hi VSS 10f
CW_men MON_EN VSS 10f
CW_tm TM VSS 10f
CW_ts0 TS0 VSS 10f
CW_hc HC VSS 10f
.ends thule_analog

.subckt thule VDD VSS VREF CLK RST_N START BUSY DONE PASS
Xana VDD VSS VREF r_lo r_hi a_lo a_hi g_lo g_hi MON_EN TM TS0 HC thule_analog
Xseq VDD VSS CLK RST_N START a_lo a_hi r_lo r_hi g_lo g_hi MON_EN TM TS0 HC BUSY DONE PASS thule_seq
.ends thule
