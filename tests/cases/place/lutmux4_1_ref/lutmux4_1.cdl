* Copy of cells/lutmux4_1.cdl at commit df64d8d (design study row ref, the transmission-gate tree
* that lutmux4_1 was before it became row i15), kept as a test case of the placer and its checks.
* lutmux4_1: transmission-gate 4:1 LUT tree with a buffered output, X = A[S1 S0].
* Schematic, written apart from the layout. Kit mix: pfet_01v8_hvt, nfet_01v8.
* A0..A3 are configuration bits (from cfg_latch_1), S0 and S1 the LUT inputs.
.SUBCKT lutmux4_1 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
* select inverters
XMN_S0 S0B S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_S0 S0B S0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_S1 S1B S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_S1 S1B S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* first level: S0 = 0 passes A0 and A2, S0 = 1 passes A1 and A3
XMN_A0 A0 S0B N0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_A0 A0 S0 N0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_A1 A1 S0 N0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_A1 A1 S0B N0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_A2 A2 S0B N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_A2 A2 S0 N1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_A3 A3 S0 N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_A3 A3 S0B N1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* second level: S1 = 0 passes N0, S1 = 1 passes N1
XMN_N0 N0 S1B M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_N0 N0 S1 M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_N1 N1 S1 M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_N1 N1 S1B M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output buffer
XMN_B1 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_B1 MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_B2 X MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_B2 X MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS lutmux4_1
