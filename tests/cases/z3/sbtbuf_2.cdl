* Z3 test case: sbtbuf_2 as drawn at commit df64d8d, before design study row s6 replaced it,
* copied below from cells/sbtbuf_2.cdl of that commit.
* sbtbuf_2: config-enabled three-state track driver, Z = A while TE_B = 0, else Z floats.
* Schematic, written apart from the layout. Kit mix: pfet_01v8_hvt, nfet_01v8.
* TE_B is a configuration bit from resettable storage, so that reset leaves the driver off.
.SUBCKT sbtbuf_2 A TE_B VGND VNB VPB VPWR Z
* data and enable inverters
XMN_A AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_A AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN_E TE TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_E TE TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* output stack, two fingers: data device at Z, enable device at the rail
XMN_Z1 Z AB SN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_Z2 Z AB SN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_T1 SN TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_T2 SN TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP_Z1 Z AB SP VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMP_Z2 Z AB SP VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMP_T1 SP TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMP_T2 SP TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
.ENDS sbtbuf_2
