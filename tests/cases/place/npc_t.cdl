* npc_t: an inverter beside a 0.68 um pFET whose npc.4 limit holds for the whole cell. Written
* for the test.
.SUBCKT npc_t A B VGND VNB VPB VPWR Y Z
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 Z B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 Z B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.68 l=0.15
.ENDS npc_t
