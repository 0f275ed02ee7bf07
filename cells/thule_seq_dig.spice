* thule_seq_dig: the self-test sequencer as its synthesised netlist in XSPICE digital gates
* (build/seq/thule_seq_gates.spice, made by `make seq` from the same sky130_fd_sc_hd netlist
* that build/seq/thule_seq.spice holds in transistors), for the whole-circuit benches.
* Why: with the netlist in transistors one whole-circuit run takes minutes where the design
* review's budget is 15 s at tt. The plan's RTL under d_cosim ran, but 1 run in 120 of the
* sign-off's window_verdict stopped on a time reversal in the co-simulator; XSPICE gates move
* back with the analog solver when it rejects a step. The logic is the netlist's, cycle for
* cycle.
* No ideal element drives or loads an analog net: every signal that crosses between the gates
* and an analog block passes through a kit standard cell in transistors,
* sky130_fd_sc_hd__buf_2, on VDD and VSS. On the inputs (RST_N, START and the six comparator
* bits) the analog net sees the buffer's gate, as it would see the netlist's first cell; on the
* outputs (MON_EN, TM, TS0, HC, BUSY, DONE, PASS) the analog net is driven by the buffer, as in the
* netlist, whose every output is a buf_2 or stronger. CLK reaches no analog block: in this
* view it is a digital (event) node, which the bench makes from its clock source.
* The bridges' threshold and high level follow the supply parameter vdd.
* Ports: as thule_seq; CLK is a digital node.
.subckt thule_seq_dig VDD VSS CLK RST_N START a_lo a_hi r_lo r_hi g_lo g_hi MON_EN TM TS0 HC BUSY DONE PASS
* input buffers (all but CLK): analog net -> buf_2 (transistors) -> adc_bridge -> gates
XBI2 RST_N VSS VSS VDD VDD b_rstn  sky130_fd_sc_hd__buf_2
XBI3 START VSS VSS VDD VDD b_start sky130_fd_sc_hd__buf_2
XBI4 a_lo  VSS VSS VDD VDD b_alo   sky130_fd_sc_hd__buf_2
XBI5 a_hi  VSS VSS VDD VDD b_ahi   sky130_fd_sc_hd__buf_2
XBI6 r_lo  VSS VSS VDD VDD b_rlo   sky130_fd_sc_hd__buf_2
XBI7 r_hi  VSS VSS VDD VDD b_rhi   sky130_fd_sc_hd__buf_2
XBI8 g_lo  VSS VSS VDD VDD b_glo   sky130_fd_sc_hd__buf_2
XBI9 g_hi  VSS VSS VDD VDD b_ghi   sky130_fd_sc_hd__buf_2
Aadc [b_rstn b_start b_alo b_ahi b_rlo b_rhi b_glo b_ghi]
+    [d_rstn d_start d_alo d_ahi d_rlo d_rhi d_glo d_ghi] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
* the netlist's gates, ports in the module's order
Xg CLK d_rstn d_start d_alo d_ahi d_rlo d_rhi d_glo d_ghi d_men d_tm d_ts0 d_hc d_busy d_done d_pass
+  thule_seq_gates
* output buffers: gates -> dac_bridge (drives only the buffer's gate) -> buf_2 (transistors) -> analog net
Adac [d_men d_tm d_ts0 d_hc d_busy d_done d_pass] [o_men o_tm o_ts0 o_hc o_busy o_done o_pass] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
XBO1 o_men  VSS VSS VDD VDD MON_EN sky130_fd_sc_hd__buf_2
XBO2 o_tm   VSS VSS VDD VDD TM     sky130_fd_sc_hd__buf_2
XBO3 o_ts0  VSS VSS VDD VDD TS0    sky130_fd_sc_hd__buf_2
XBO4 o_busy VSS VSS VDD VDD BUSY   sky130_fd_sc_hd__buf_2
XBO5 o_done VSS VSS VDD VDD DONE   sky130_fd_sc_hd__buf_2
XBO6 o_pass VSS VSS VDD VDD PASS   sky130_fd_sc_hd__buf_2
XBO7 o_hc   VSS VSS VDD VDD HC     sky130_fd_sc_hd__buf_2
.ends thule_seq_dig
