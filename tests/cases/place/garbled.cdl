* garbled: a schematic with a line that is not SPICE. Written for the test.
.SUBCKT garbled A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
this line is not a device
.ENDS garbled
