* lutmux4_1: transmission-gate 4:1 LUT tree with inverted data and an output inverter, X = A[S1 S0].
* Design study row i15 (reports/tune/lutmux4_1.md), the rule's choice among the trees, copied from
* benches/tune/lutmux4_1/chosen_tree.cdl, which `omtix tune lutmux4_1` writes. It is drawn in place
* of the rule's choice c4, which missed mux4_1 once drawn (reports/tune/lutmux4_1-drawn.md).
* Kit mix: pfet_01v8_hvt, nfet_01v8.
* A0..A3 are configuration bits (from cfg_latch_1), S0 and S1 the LUT inputs.
.SUBCKT lutmux4_1 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
* select inverters
XMN_S0 S0B S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_S0 S0B S0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_S1 S1B S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_S1 S1B S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* configuration inverters
XMN_I0 AB0 A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_I0_1 AB0 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_I0_2 AB0 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_I1 AB1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_I1_1 AB1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_I1_2 AB1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_I2 AB2 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_I2_1 AB2 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_I2_2 AB2 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_I3 AB3 A3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_I3_1 AB3 A3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_I3_2 AB3 A3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* first level: S0 = 0 passes A0 and A2, S0 = 1 passes A1 and A3
XMN_A0 AB0 S0B N0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_A0 AB0 S0 N0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_A1 AB1 S0 N0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_A1 AB1 S0B N0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_A2 AB2 S0B N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_A2 AB2 S0 N1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_A3 AB3 S0 N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_A3 AB3 S0B N1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* second level: S1 = 0 passes N0, S1 = 1 passes N1
XMN_N0 N0 S1B M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_N0 N0 S1 M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_N1 N1 S1 M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_N1 N1 S1B M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XMN_X X M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_X X M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS lutmux4_1
