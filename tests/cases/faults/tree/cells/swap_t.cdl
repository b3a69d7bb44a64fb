* swap_t: a 2:1 transmission-gate mux for the fault patch tests. Written for the test.
.SUBCKT swap_t A B S VGND VNB VPB VPWR Y
XMN_S SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_S SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_A A SB Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_A A S Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_B B S Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_B B SB Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS swap_t
