* nand3_t: a three-stack for the placer tests (tests/test_place.py). Written for the test.
.SUBCKT nand3_t A B C VGND VNB VPB VPWR Y
XMN1 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 N2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS nand3_t
