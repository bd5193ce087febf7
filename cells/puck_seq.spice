* puck_seq: conversion sequencer, sg13g2_stdcell netlist.
* Generated from rtl/puck_seq.sv by `TMPDIR=/tmp python3 rtl/synth.py` (Yosys,
* sg13g2_stdcell_typ_1p20V_25C.lib); do not edit. Pins: doc/phases.md.
.subckt puck_seq clk rst_n sh_req ph in_sel sh first VDD VSS
X0 in_sel n9 VDD VSS sg13g2_inv_1
X1 n10 clk VDD VSS sg13g2_inv_1
X2 n12 n11 VDD VSS sg13g2_inv_1
X3 n14 n11 cnt_1_ VDD VSS sg13g2_nor2b_1
X4 n16 n15 n14 VDD VSS sg13g2_nand2b_1
X5 n18 n15 n11 n17 VDD VSS sg13g2_nor3_1
X6 n19 n17 n16 n18 VDD VSS sg13g2_a21o_1
X7 n20 cnt_1_ n18 VDD VSS sg13g2_nand2b_1
X8 n21 n15 n14 VDD VSS sg13g2_xnor2_1
X9 n22 n20 n21 VDD VSS sg13g2_nand2_1
X10 n23 cnt_1_ n11 VDD VSS sg13g2_nor2b_1
X11 n24 n14 n18 n23 VDD VSS sg13g2_nor3_1
X12 n25 n15 n17 n23 VDD VSS sg13g2_and3_1
X13 n26 sh_req n25 VDD VSS sg13g2_and2_1
X14 ph n11 VDD VSS sg13g2_inv_1
X15 n27 clk VDD VSS sg13g2_inv_1
X16 n9 n10 n20 rst_n VDD VSS sg13g2_dfrbpq_1
X17 sh n27 n26 rst_n VDD VSS sg13g2_dfrbpq_1
X18 first clk n25 rst_n VDD VSS sg13g2_dfrbpq_1
X19 n11 clk n12 rst_n VDD VSS sg13g2_dfrbpq_1
X20 cnt_1_ clk n24 rst_n VDD VSS sg13g2_dfrbpq_1
X21 n15 clk n22 rst_n VDD VSS sg13g2_dfrbpq_1
X22 n17 clk n19 rst_n VDD VSS sg13g2_dfrbpq_1
.ends puck_seq
