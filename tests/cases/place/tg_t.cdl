* tg_t: a transmission gate for the placer tests (tests/test_place.py). Written for the test.
.SUBCKT tg_t A G GB VGND VNB VPB VPWR Y
XMN A G Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP A GB Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS tg_t
