* lvt_narrow: a device with no model (nfet_01v8_lvt under 0.42 um). Written for the test.
.SUBCKT lvt_narrow A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.3 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS lvt_narrow
