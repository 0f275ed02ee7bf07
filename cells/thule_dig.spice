* thule_dig: the Thule-ref top as in cells/thule.spice (its thule_analog, node for node), with
* the sequencer run as its synthesised netlist in XSPICE digital gates
* (cells/thule_seq_dig.spice) in place of the same netlist in transistors. The whole-circuit
* benches use it to stay within one run's time budget; they include cells/thule.spice too.
* Ports: VDD VSS VREF CLK RST_N START BUSY DONE PASS; CLK is a digital node in this view.
.subckt thule_dig VDD VSS VREF CLK RST_N START BUSY DONE PASS
Xana VDD VSS VREF r_lo r_hi a_lo a_hi g_lo g_hi MON_EN TM TS0 HC thule_analog
Xseq VDD VSS CLK RST_N START a_lo a_hi r_lo r_hi g_lo g_hi MON_EN TM TS0 HC BUSY DONE PASS thule_seq_dig
.ends thule_dig
