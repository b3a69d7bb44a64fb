* brk_t: two nFETs of different widths, which can't share their VGND edge. Written for the test.
.SUBCKT brk_t A B VGND VNB VPB VPWR Y Z
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 Z B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ENDS brk_t
