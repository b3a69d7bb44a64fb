* sbmux4_1: one-hot switch-box mux, X = (A0 & S0) | (A1 & S1) | (A2 & S2) | (A3 & S3).
* Design study row ref (reports/tune/sbmux4_1.md): today's schematic, every device 0.42.
* Written by `omtix tune sbmux4_1` on the sources of commit a20c0e2, with uncommitted changes; made again by the study, not edited.
* Schematic, written apart from the layout. Kit mix: pfet_01v8_hvt, nfet_01v8.
* S0..S3 are configuration bits; at most one is high, and with none high X = 0 (an unused mux).
.SUBCKT sbmux4_1 A0 A1 A2 A3 S0 S1 S2 S3 VGND VNB VPB VPWR X
* and-or-invert of paths 0 and 1
XMN_A0 Y0 A0 N0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_S0 N0 S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_A1 Y0 A1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_S1 N1 S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_A0 P0 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_S0 P0 S0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_A1 Y0 A1 P0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_S1 Y0 S1 P0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* and-or-invert of paths 2 and 3
XMN_A2 Y1 A2 N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_S2 N2 S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_A3 Y1 A3 N3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_S3 N3 S3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_A2 P1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_S2 P1 S2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_A3 Y1 A3 P1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_S3 Y1 S3 P1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output nand
XMN_Y0 X Y0 NX VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_Y1 NX Y1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_Y0 X Y0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_Y1 X Y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS sbmux4_1
