* wide_ok_t: an inverter whose devices leave one contact level (N 0.65 um, P 0.975 um).
* Written for the test.
.SUBCKT wide_ok_t A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.975 l=0.15
.ENDS wide_ok_t
