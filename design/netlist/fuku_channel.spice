* fuku_channel: written by make views (design/netlist/netlist.tcl) from design/sizes.json and design/netlist/wiring.tcl; a generated file, do not edit
* Each part's subcircuit is the .spice that its fuku:: call writes, copied as it is.

* fuku_mos_nfet_01v8_lvt_w5_l0p35_nf112_st: written by fuku::mos from its parameters (not extracted)
.subckt fuku_mos_nfet_01v8_lvt_w5_l0p35_nf112_st d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM2 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM3 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM4 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM5 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM6 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM7 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM8 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM9 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM10 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM11 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM12 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM13 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM14 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM15 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM16 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM17 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM18 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM19 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM20 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM21 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM22 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM23 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM24 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM25 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM26 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM27 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM28 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM29 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM30 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM31 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM32 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM33 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM34 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM35 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM36 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM37 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM38 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM39 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM40 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM41 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM42 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM43 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM44 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM45 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM46 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM47 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM48 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM49 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM50 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM51 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM52 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM53 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM54 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM55 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM56 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM57 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM58 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM59 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM60 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM61 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM62 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM63 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM64 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM65 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM66 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM67 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM68 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM69 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM70 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM71 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM72 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM73 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM74 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM75 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM76 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM77 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM78 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM79 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM80 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM81 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM82 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM83 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM84 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM85 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM86 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM87 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM88 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM89 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM90 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM91 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM92 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM93 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM94 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM95 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM96 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM97 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM98 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM99 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM100 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM101 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM102 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM103 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM104 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM105 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM106 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM107 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM108 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM109 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM110 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM111 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM112 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
.ends

* fuku_guardring_psub_fuku_mos_nfet_01v8_lvt_w5_l0p35_nf112_st: written by fuku::guardring from its parameters (not extracted)
.subckt fuku_guardring_psub_fuku_mos_nfet_01v8_lvt_w5_l0p35_nf112_st b
* no devices: the ring is the net b, around fuku_mos_nfet_01v8_lvt_w5_l0p35_nf112_st
.ends

* fuku_mos_nfet_01v8_lvt_w4_l0p35_nf12: written by fuku::mos from its parameters (not extracted)
.subckt fuku_mos_nfet_01v8_lvt_w4_l0p35_nf12 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XM2 d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XM3 d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XM4 d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XM5 d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XM6 d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XM7 d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XM8 d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XM9 d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XM10 d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XM11 d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XM12 d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
.ends

* fuku_mirror_pfet_01v8_lvt_w10_l4_r1x24_cc_gs_d1: written by fuku::mirror from its parameters (not extracted)
.subckt fuku_mirror_pfet_01v8_lvt_w10_l4_r1x24_cc_gs_d1 g0 d0 d1 g s b
XD1_1 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_2 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_3 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_4 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_5 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_6 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_7 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_8 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_9 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_10 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_11 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_12 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_13 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_14 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_15 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_16 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_17 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_18 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_19 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_20 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_21 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_22 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_23 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_24 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD0_1 d0 g0 s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD0_2 d0 g0 s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_25 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_26 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_27 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_28 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_29 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_30 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_31 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_32 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_33 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_34 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_35 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_36 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_37 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_38 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_39 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_40 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_41 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_42 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_43 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_44 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_45 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_46 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_47 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
XD1_48 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=4
.ends

* fuku_resarray_res_xhigh_po_w0p35_u50_r20x20_d1: written by fuku::resarray from its parameters (not extracted)
.subckt fuku_resarray_res_xhigh_po_w0p35_u50_r20x20_d1 a0 a1 b0 b1 sub
XA1 a0 a_1 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA2 a_1 a_2 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA3 a_2 a_3 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA4 a_3 a_4 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA5 a_4 a_5 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA6 a_5 a_6 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA7 a_6 a_7 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA8 a_7 a_8 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA9 a_8 a_9 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA10 a_9 a_10 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA11 a_10 a_11 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA12 a_11 a_12 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA13 a_12 a_13 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA14 a_13 a_14 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA15 a_14 a_15 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA16 a_15 a_16 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA17 a_16 a_17 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA18 a_17 a_18 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA19 a_18 a_19 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA20 a_19 a1 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB1 b0 b_1 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB2 b_1 b_2 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB3 b_2 b_3 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB4 b_3 b_4 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB5 b_4 b_5 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB6 b_5 b_6 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB7 b_6 b_7 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB8 b_7 b_8 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB9 b_8 b_9 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB10 b_9 b_10 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB11 b_10 b_11 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB12 b_11 b_12 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB13 b_12 b_13 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB14 b_13 b_14 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB15 b_14 b_15 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB16 b_15 b_16 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB17 b_16 b_17 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB18 b_17 b_18 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB19 b_18 b_19 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB20 b_19 b1 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XD1 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XD2 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
.ends

* fuku_mimarray_u22_n4: written by fuku::mimarray from its parameters (not extracted)
.subckt fuku_mimarray_u22_n4 t b
XC1 t b sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC2 t b sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC3 t b sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC4 t b sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends

* fuku_mimarray_u10_n4: written by fuku::mimarray from its parameters (not extracted)
.subckt fuku_mimarray_u10_n4 t b
XC1 t b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 t b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3 t b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4 t b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends

* fuku_resarray_res_xhigh_po_w0p35_u20_r7x10_d1: written by fuku::resarray from its parameters (not extracted)
.subckt fuku_resarray_res_xhigh_po_w0p35_u20_r7x10_d1 a0 a1 b0 b1 sub
XA1 a0 a_1 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA2 a_1 a_2 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA3 a_2 a_3 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA4 a_3 a_4 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA5 a_4 a_5 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA6 a_5 a_6 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA7 a_6 a1 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB1 b0 b_1 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB2 b_1 b_2 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB3 b_2 b_3 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB4 b_3 b_4 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB5 b_4 b_5 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB6 b_5 b_6 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB7 b_6 b_7 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB8 b_7 b_8 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB9 b_8 b_9 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB10 b_9 b1 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XD1 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XD2 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=7
.ends

* fuku_resarray_res_xhigh_po_w0p35_u20_r7x7_d1: written by fuku::resarray from its parameters (not extracted)
.subckt fuku_resarray_res_xhigh_po_w0p35_u20_r7x7_d1 a0 a1 b0 b1 sub
XA1 a0 a_1 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA2 a_1 a_2 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA3 a_2 a_3 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA4 a_3 a_4 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA5 a_4 a_5 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA6 a_5 a_6 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA7 a_6 a1 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB1 b0 b_1 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB2 b_1 b_2 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB3 b_2 b_3 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB4 b_3 b_4 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB5 b_4 b_5 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB6 b_5 b_6 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB7 b_6 b1 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XD1 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XD2 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=7
.ends

* fuku_mos_nfet_03v3_nvt_w5_l0p5_nf8: written by fuku::mos from its parameters (not extracted)
.subckt fuku_mos_nfet_03v3_nvt_w5_l0p5_nf8 d g s b
XM1 d g s b sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
XM2 d g s b sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
XM3 d g s b sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
XM4 d g s b sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
XM5 d g s b sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
XM6 d g s b sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
XM7 d g s b sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
XM8 d g s b sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
.ends

* fuku_mimarray_u24_n1: written by fuku::mimarray from its parameters (not extracted)
.subckt fuku_mimarray_u24_n1 t b
XC1 t b sky130_fd_pr__cap_mim_m3_1 w=24 l=24
.ends

* fuku_mirror_nfet_01v8_lvt_w2_l1_r4x4x20_gs_d1: written by fuku::mirror from its parameters (not extracted)
.subckt fuku_mirror_nfet_01v8_lvt_w2_l1_r4x4x20_gs_d1 g0 d0 d1 d2 g s b
XD2_1 d2 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2_2 d2 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2_3 d2 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2_4 d2 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD0_1 d0 g0 s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD0_2 d0 g0 s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD1_1 d1 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD1_2 d1 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2_5 d2 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2_6 d2 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2_7 d2 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2_8 d2 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2_9 d2 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2_10 d2 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2_11 d2 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2_12 d2 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2_13 d2 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2_14 d2 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD0_3 d0 g0 s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD0_4 d0 g0 s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD1_3 d1 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD1_4 d1 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2_15 d2 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2_16 d2 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2_17 d2 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2_18 d2 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2_19 d2 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2_20 d2 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends

* fuku_mirror_nfet_01v8_lvt_w2_l1_r4x12_d1: written by fuku::mirror from its parameters (not extracted)
.subckt fuku_mirror_nfet_01v8_lvt_w2_l1_r4x12_d1 d0 d1 g s b
XD1_1 d1 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD1_2 d1 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD0_1 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD0_2 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD1_3 d1 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD1_4 d1 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD1_5 d1 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD1_6 d1 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD1_7 d1 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD1_8 d1 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD0_3 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD0_4 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD1_9 d1 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD1_10 d1 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD1_11 d1 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD1_12 d1 g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends

* fuku_mirror_nfet_01v8_lvt_w0p5_l4_r24x1x1_d1: written by fuku::mirror from its parameters (not extracted)
.subckt fuku_mirror_nfet_01v8_lvt_w0p5_l4_r24x1x1_d1 d0 d1 d2 g s b
XD1_1 d1 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_1 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_2 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_3 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_4 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_5 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_6 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_7 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_8 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_9 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_10 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_11 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_12 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_13 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_14 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_15 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_16 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_17 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_18 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_19 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_20 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_21 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_22 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_23 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD0_24 d0 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD2_1 d2 g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
.ends

* fuku_mirror_pfet_01v8_lvt_w2_l1_r4x32x1_gs_d1: written by fuku::mirror from its parameters (not extracted)
.subckt fuku_mirror_pfet_01v8_lvt_w2_l1_r4x32x1_gs_d1 g0 d0 d1 d2 g s b
XD2_1 d2 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_1 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_2 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_3 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_4 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_5 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_6 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_7 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_8 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD0_1 d0 g0 s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD0_2 d0 g0 s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_9 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_10 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_11 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_12 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_13 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_14 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_15 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_16 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_17 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_18 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_19 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_20 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_21 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_22 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_23 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_24 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD0_3 d0 g0 s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD0_4 d0 g0 s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_25 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_26 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_27 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_28 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_29 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_30 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_31 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_32 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
.ends

* fuku_mirror_pfet_01v8_lvt_w2_l1_r1x1_d1: written by fuku::mirror from its parameters (not extracted)
.subckt fuku_mirror_pfet_01v8_lvt_w2_l1_r1x1_d1 d0 d1 g s b
XD0_1 d0 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1_1 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1
.ends

* fuku_resarray_res_xhigh_po_w0p35_u50_r10x10_d1: written by fuku::resarray from its parameters (not extracted)
.subckt fuku_resarray_res_xhigh_po_w0p35_u50_r10x10_d1 a0 a1 b0 b1 sub
XA1 a0 a_1 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA2 a_1 a_2 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA3 a_2 a_3 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA4 a_3 a_4 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA5 a_4 a_5 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA6 a_5 a_6 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA7 a_6 a_7 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA8 a_7 a_8 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA9 a_8 a_9 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA10 a_9 a1 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB1 b0 b_1 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB2 b_1 b_2 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB3 b_2 b_3 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB4 b_3 b_4 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB5 b_4 b_5 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB6 b_5 b_6 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB7 b_6 b_7 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB8 b_7 b_8 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB9 b_8 b_9 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB10 b_9 b1 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XD1 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XD2 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
.ends

* fuku_mimarray_u22_n2: written by fuku::mimarray from its parameters (not extracted)
.subckt fuku_mimarray_u22_n2 t b
XC1 t b sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC2 t b sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends

* fuku_mos_nfet_01v8_lvt_w0p5_l0p35_nf1: written by fuku::mos from its parameters (not extracted)
.subckt fuku_mos_nfet_01v8_lvt_w0p5_l0p35_nf1 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
.ends

* fuku_resarray_res_xhigh_po_w0p35_u10_r1x1_d1: written by fuku::resarray from its parameters (not extracted)
.subckt fuku_resarray_res_xhigh_po_w0p35_u10_r1x1_d1 a0 a1 b0 b1 sub
XA1 a0 a1 sub sky130_fd_pr__res_xhigh_po_0p35 l=3.5
XB1 b0 b1 sub sky130_fd_pr__res_xhigh_po_0p35 l=3.5
XD1 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=3.5
XD2 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=3.5
.ends

* fuku_mos_nfet_01v8_lvt_w5_l0p35_nf1: written by fuku::mos from its parameters (not extracted)
.subckt fuku_mos_nfet_01v8_lvt_w5_l0p35_nf1 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
.ends

* fuku_resarray_res_xhigh_po_w0p35_u20_r17x20_d1: written by fuku::resarray from its parameters (not extracted)
.subckt fuku_resarray_res_xhigh_po_w0p35_u20_r17x20_d1 a0 a1 b0 b1 sub
XA1 a0 a_1 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA2 a_1 a_2 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA3 a_2 a_3 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA4 a_3 a_4 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA5 a_4 a_5 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA6 a_5 a_6 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA7 a_6 a_7 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA8 a_7 a_8 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA9 a_8 a_9 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA10 a_9 a_10 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA11 a_10 a_11 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA12 a_11 a_12 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA13 a_12 a_13 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA14 a_13 a_14 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA15 a_14 a_15 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA16 a_15 a_16 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA17 a_16 a1 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB1 b0 b_1 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB2 b_1 b_2 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB3 b_2 b_3 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB4 b_3 b_4 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB5 b_4 b_5 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB6 b_5 b_6 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB7 b_6 b_7 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB8 b_7 b_8 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB9 b_8 b_9 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB10 b_9 b_10 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB11 b_10 b_11 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB12 b_11 b_12 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB13 b_12 b_13 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB14 b_13 b_14 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB15 b_14 b_15 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB16 b_15 b_16 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB17 b_16 b_17 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB18 b_17 b_18 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB19 b_18 b_19 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB20 b_19 b1 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XD1 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XD2 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=7
.ends

* fuku_mimarray_u12_n16: written by fuku::mimarray from its parameters (not extracted)
.subckt fuku_mimarray_u12_n16 t b
XC1 t b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC2 t b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC3 t b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC4 t b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC5 t b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC6 t b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC7 t b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC8 t b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC9 t b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC10 t b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC11 t b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC12 t b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC13 t b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC14 t b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC15 t b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC16 t b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD1 b b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD2 b b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD3 b b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD4 b b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends

* fuku_mimarray_u12_n4: written by fuku::mimarray from its parameters (not extracted)
.subckt fuku_mimarray_u12_n4 t b
XC1 t b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC2 t b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC3 t b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC4 t b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends

* fuku_resarray_res_xhigh_po_w0p35_u20_r2x3_d1: written by fuku::resarray from its parameters (not extracted)
.subckt fuku_resarray_res_xhigh_po_w0p35_u20_r2x3_d1 a0 a1 b0 b1 sub
XA1 a0 a_1 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XA2 a_1 a1 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB1 b0 b_1 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB2 b_1 b_2 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XB3 b_2 b1 sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XD1 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=7
XD2 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=7
.ends

* fuku_resarray_res_xhigh_po_w0p35_u5_r1x1_d1: written by fuku::resarray from its parameters (not extracted)
.subckt fuku_resarray_res_xhigh_po_w0p35_u5_r1x1_d1 a0 a1 b0 b1 sub
XA1 a0 a1 sub sky130_fd_pr__res_xhigh_po_0p35 l=1.75
XB1 b0 b1 sub sky130_fd_pr__res_xhigh_po_0p35 l=1.75
XD1 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=1.75
XD2 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=1.75
.ends

* fuku_resarray_res_xhigh_po_w0p35_u19_r1x1_d1: written by fuku::resarray from its parameters (not extracted)
.subckt fuku_resarray_res_xhigh_po_w0p35_u19_r1x1_d1 a0 a1 b0 b1 sub
XA1 a0 a1 sub sky130_fd_pr__res_xhigh_po_0p35 l=6.65
XB1 b0 b1 sub sky130_fd_pr__res_xhigh_po_0p35 l=6.65
XD1 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=6.65
XD2 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=6.65
.ends

* fuku_mos_nfet_01v8_lvt_w5_l0p35_nf4: written by fuku::mos from its parameters (not extracted)
.subckt fuku_mos_nfet_01v8_lvt_w5_l0p35_nf4 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM2 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM3 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM4 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
.ends

* fuku_mos_nfet_01v8_lvt_w2_l0p35_nf4: written by fuku::mos from its parameters (not extracted)
.subckt fuku_mos_nfet_01v8_lvt_w2_l0p35_nf4 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XM2 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XM3 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XM4 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
.ends

* fuku_mos_nfet_01v8_lvt_w5_l0p35_nf24: written by fuku::mos from its parameters (not extracted)
.subckt fuku_mos_nfet_01v8_lvt_w5_l0p35_nf24 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM2 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM3 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM4 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM5 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM6 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM7 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM8 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM9 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM10 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM11 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM12 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM13 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM14 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM15 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM16 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM17 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM18 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM19 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM20 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM21 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM22 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM23 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XM24 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
.ends

* fuku_mos_nfet_01v8_lvt_w3_l0p35_nf4: written by fuku::mos from its parameters (not extracted)
.subckt fuku_mos_nfet_01v8_lvt_w3_l0p35_nf4 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35
XM2 d g s b sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35
XM3 d g s b sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35
XM4 d g s b sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35
.ends

* fuku_mimarray_u25_n2: written by fuku::mimarray from its parameters (not extracted)
.subckt fuku_mimarray_u25_n2 t b
XC1 t b sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2 t b sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends

* fuku_mos_nfet_03v3_nvt_w5_l0p5_nf4: written by fuku::mos from its parameters (not extracted)
.subckt fuku_mos_nfet_03v3_nvt_w5_l0p5_nf4 d g s b
XM1 d g s b sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
XM2 d g s b sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
XM3 d g s b sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
XM4 d g s b sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
.ends

* fuku_pair_nfet_01v8_lvt_w1_l1_nf2_abba_d1: written by fuku::pair from its parameters (not extracted)
.subckt fuku_pair_nfet_01v8_lvt_w1_l1_nf2_abba_d1 da db ga gb s b
XA1 da ga s b sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XB1 db gb s b sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XB2 db gb s b sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XA2 da ga s b sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends

* fuku_mirror_pfet_01v8_lvt_w1_l2_r1x1_d1: written by fuku::mirror from its parameters (not extracted)
.subckt fuku_mirror_pfet_01v8_lvt_w1_l2_r1x1_d1 d0 d1 g s b
XD0_1 d0 g s b sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XD1_1 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=1 l=2
.ends

* fuku_mos_nfet_01v8_lvt_w1_l0p35_nf1: written by fuku::mos from its parameters (not extracted)
.subckt fuku_mos_nfet_01v8_lvt_w1_l0p35_nf1 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends

* fuku_mos_nfet_01v8_lvt_w0p42_l0p35_nf1: written by fuku::mos from its parameters (not extracted)
.subckt fuku_mos_nfet_01v8_lvt_w0p42_l0p35_nf1 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends

* fuku_mos_pfet_01v8_lvt_w0p42_l0p35_nf1: written by fuku::mos from its parameters (not extracted)
.subckt fuku_mos_pfet_01v8_lvt_w0p42_l0p35_nf1 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends

* fuku_mos_pfet_01v8_lvt_w0p42_l2_nf1: written by fuku::mos from its parameters (not extracted)
.subckt fuku_mos_pfet_01v8_lvt_w0p42_l2_nf1 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
.ends

* fuku_mimarray_u23_n2: written by fuku::mimarray from its parameters (not extracted)
.subckt fuku_mimarray_u23_n2 t b
XC1 t b sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC2 t b sky130_fd_pr__cap_mim_m3_1 w=23 l=23
.ends

* fuku_mirror_pfet_01v8_lvt_w1_l1_r1x1_d1: written by fuku::mirror from its parameters (not extracted)
.subckt fuku_mirror_pfet_01v8_lvt_w1_l1_r1x1_d1 d0 d1 g s b
XD0_1 d0 g s b sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XD1_1 d1 g s b sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends

* fuku_mos_nfet_01v8_lvt_w0p42_l16_nf1: written by fuku::mos from its parameters (not extracted)
.subckt fuku_mos_nfet_01v8_lvt_w0p42_l16_nf1 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16
.ends

* fuku_resarray_res_xhigh_po_w0p35_u50_r12x11_d1: written by fuku::resarray from its parameters (not extracted)
.subckt fuku_resarray_res_xhigh_po_w0p35_u50_r12x11_d1 a0 a1 b0 b1 sub
XA1 a0 a_1 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA2 a_1 a_2 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA3 a_2 a_3 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA4 a_3 a_4 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA5 a_4 a_5 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA6 a_5 a_6 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA7 a_6 a_7 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA8 a_7 a_8 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA9 a_8 a_9 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA10 a_9 a_10 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA11 a_10 a_11 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XA12 a_11 a1 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB1 b0 b_1 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB2 b_1 b_2 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB3 b_2 b_3 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB4 b_3 b_4 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB5 b_4 b_5 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB6 b_5 b_6 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB7 b_6 b_7 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB8 b_7 b_8 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB9 b_8 b_9 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB10 b_9 b_10 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XB11 b_10 b1 sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XD1 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XD2 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=17.5
.ends

.subckt fuku_csa in vdd vss vcas load_ref csa_out
xin csa_d in vss vss fuku_mos_nfet_01v8_lvt_w5_l0p35_nf112_st
xring vss fuku_guardring_psub_fuku_mos_nfet_01v8_lvt_w5_l0p35_nf112_st
xcas csa_hi vcas csa_d vss fuku_mos_nfet_01v8_lvt_w4_l0p35_nf12
xload load_ref load_ref csa_hi load_g vdd vdd fuku_mirror_pfet_01v8_lvt_w10_l4_r1x24_cc_gs_d1
xfilt_r load_ref load_fm load_fm load_g vss fuku_resarray_res_xhigh_po_w0p35_u50_r20x20_d1
xfilt_c load_g vdd fuku_mimarray_u22_n4
xcf in csa_out fuku_mimarray_u10_n4
xrt csa_out tm tm vss vss fuku_resarray_res_xhigh_po_w0p35_u20_r7x10_d1
xrb tm rb_m rb_m in vss fuku_resarray_res_xhigh_po_w0p35_u20_r7x7_d1
xfol vdd csa_hi csa_out vss fuku_mos_nfet_03v3_nvt_w5_l0p5_nf8
xcc csa_hi vss fuku_mimarray_u24_n1
.ends fuku_csa

.subckt fuku_bias out rp vdd vss csa_out load_ref ea_tail buf_tail amp_hi vcas vbl
xn1 rp rp p1_ref csa_out n1_g vss vss fuku_mirror_nfet_01v8_lvt_w2_l1_r4x4x20_gs_d1
xn2 load_ref out n1_g vss vss fuku_mirror_nfet_01v8_lvt_w2_l1_r4x12_d1
xn3 n3_ref ea_tail buf_tail n3_ref vss vss fuku_mirror_nfet_01v8_lvt_w0p5_l4_r24x1x1_d1
xp1 p1_ref p1_ref amp_hi vcas p1_g vdd vdd fuku_mirror_pfet_01v8_lvt_w2_l1_r4x32x1_gs_d1
xp2 vbl n3_ref p1_g vdd vdd fuku_mirror_pfet_01v8_lvt_w2_l1_r1x1_d1
xpf_r p1_ref p1_fm p1_fm p1_g vss fuku_resarray_res_xhigh_po_w0p35_u50_r10x10_d1
xpf_c p1_g vdd fuku_mimarray_u22_n2
xnf_r rp n1_fm n1_fm n1_g vss fuku_resarray_res_xhigh_po_w0p35_u50_r10x10_d1
xnf_c n1_g vss fuku_mimarray_u22_n2
xvcas vcas vcas vcas_s vss fuku_mos_nfet_01v8_lvt_w0p5_l0p35_nf1
xvcas_r vcas_s vcas_m vcas_m vss vss fuku_resarray_res_xhigh_po_w0p35_u10_r1x1_d1
xvcas_c vcas vss fuku_mimarray_u22_n2
xvbl vbl vbl_g vss vss fuku_mos_nfet_01v8_lvt_w5_l0p35_nf1
xvbl_r vbl vbl_g vbl_g vss vss fuku_resarray_res_xhigh_po_w0p35_u20_r17x20_d1
.ends fuku_bias

.subckt fuku_shaper out trim0 trim1 vss csa_out amp_hi vcas
xc1 sh_x csa_out fuku_mimarray_u12_n16
xc2 sh_in out fuku_mimarray_u12_n4
xrpz csa_out rpz_m rpz_m sh_x vss fuku_resarray_res_xhigh_po_w0p35_u20_r2x3_d1
xr1 sh_x sh_in sh_x r1_b vss fuku_resarray_res_xhigh_po_w0p35_u5_r1x1_d1
xr1x sh_x r1x_m r1x_m r1_a vss fuku_resarray_res_xhigh_po_w0p35_u5_r1x1_d1
xr2 out sh_in out r2_b vss fuku_resarray_res_xhigh_po_w0p35_u19_r1x1_d1
xr2x out r2x_m r2x_m r2_a vss fuku_resarray_res_xhigh_po_w0p35_u19_r1x1_d1
xsw1a r1_a trim0 sh_in vss fuku_mos_nfet_01v8_lvt_w5_l0p35_nf4
xsw1b r1_b trim1 sh_in vss fuku_mos_nfet_01v8_lvt_w5_l0p35_nf4
xsw2a r2_a trim0 sh_in vss fuku_mos_nfet_01v8_lvt_w2_l0p35_nf4
xsw2b r2_b trim1 sh_in vss fuku_mos_nfet_01v8_lvt_w2_l0p35_nf4
xamp_in amp_d sh_in vss vss fuku_mos_nfet_01v8_lvt_w5_l0p35_nf24
xamp_cas amp_hi vcas amp_d vss fuku_mos_nfet_01v8_lvt_w3_l0p35_nf4
xamp_cc amp_hi vss fuku_mimarray_u25_n2
.ends fuku_shaper

.subckt fuku_follower out vdd vss amp_hi
xfol vdd amp_hi out vss fuku_mos_nfet_03v3_nvt_w5_l0p5_nf4
xc_out out vss fuku_mimarray_u22_n2
.ends fuku_follower

.subckt fuku_rebalance in sample vdd vss vbl csa_out ea_tail hold buf_tail
xea_pair ea_dd ea_out vbl csa_out ea_s vss fuku_pair_nfet_01v8_lvt_w1_l1_nf2_abba_d1
xea_load ea_dd ea_out ea_dd vdd vdd fuku_mirror_pfet_01v8_lvt_w1_l2_r1x1_d1
xea_gate ea_s sample ea_tail vss fuku_mos_nfet_01v8_lvt_w1_l0p35_nf1
xsw_a ea_out sample mid vss fuku_mos_nfet_01v8_lvt_w0p42_l0p35_nf1
xsw_ap ea_out sample_b mid vdd fuku_mos_pfet_01v8_lvt_w0p42_l0p35_nf1
xsw_b hold sample_b mid mid fuku_mos_pfet_01v8_lvt_w0p42_l2_nf1
xsw_c buf_out sample mid vdd fuku_mos_pfet_01v8_lvt_w0p42_l0p35_nf1
xinv_n sample_b sample vss vss fuku_mos_nfet_01v8_lvt_w0p42_l0p35_nf1
xinv_p sample_b sample vdd vdd fuku_mos_pfet_01v8_lvt_w0p42_l0p35_nf1
xhold hold vss fuku_mimarray_u23_n2
xbuf_pair buf_dd buf_out hold buf_out buf_tail vss fuku_pair_nfet_01v8_lvt_w1_l1_nf2_abba_d1
xbuf_load buf_dd buf_out buf_dd vdd vdd fuku_mirror_pfet_01v8_lvt_w1_l1_r1x1_d1
xcorr in hold corr_s vss fuku_mos_nfet_01v8_lvt_w0p42_l16_nf1
xcorr_rs corr_s corr_m corr_m vss vss fuku_resarray_res_xhigh_po_w0p35_u50_r12x11_d1
.ends fuku_rebalance

.subckt fuku_channel in out rp trim0 trim1 sample vdd vss
xcsa in vdd vss vcas load_ref csa_out fuku_csa
xbias out rp vdd vss csa_out load_ref ea_tail buf_tail amp_hi vcas vbl fuku_bias
xshaper out trim0 trim1 vss csa_out amp_hi vcas fuku_shaper
xfollower out vdd vss amp_hi fuku_follower
xrebalance in sample vdd vss vbl csa_out ea_tail hold buf_tail fuku_rebalance
.ends fuku_channel
