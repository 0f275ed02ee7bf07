* bgr: the Thule-ref reference, the block that gets drawn: core, mirror, op-amp and start-up.
* Ports: VDD VSS; VREF (1.000 V out); VA and VG (monitored nodes: the VBE node and the mirror
* gate); TM, TS0 (stimulus commands from the sequencer); MON_EN (monitor enable, turns on the
* IBN bias line); IBN (the bias line to the monitor's comparators).
.subckt bgr VDD VSS VREF VA VG TM TS0 MON_EN IBN
Xcore VA VB VREF OPNT OPP VSS bgr_core
Xmirror VDD VSS VG VBN VA VB VREF bgr_mirror
Xopamp VDD VSS OPP OPN VG MON_EN IBN VBN NI bgr_opamp
Xstart VDD VSS VG OPNT OPN OPP TM TS0 IBN VBN NI bgr_startup
.ends bgr
