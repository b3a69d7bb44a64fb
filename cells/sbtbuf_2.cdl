* sbtbuf_2: config-enabled three-state track driver, Z = A while TE_B = 0, else Z floats.
* Design study row s6 (reports/tune/sbtbuf_2.md): stacked output, data N 0.5 P 0.975, enable N 1.3 P 3.9, data inverter 0.55/0.55, enable inverter 0.42/0.64.
* Copied from benches/tune/sbtbuf_2/chosen.cdl, which `omtix tune sbtbuf_2` writes (commit f41b4d7).
* Schematic, written apart from the layout. Kit mix: pfet_01v8_hvt, nfet_01v8.
* TE_B is a configuration bit from resettable storage, so that reset leaves the driver off.
.SUBCKT sbtbuf_2 A TE_B VGND VNB VPB VPWR Z
* data and enable inverters
XMN_A AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP_A AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN_E TE TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_E TE TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* output stack: data device at Z, enable device at the rail
XMN_Z Z AB SN VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN_T_1 SN TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_T_2 SN TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP_Z Z AB SP VPB sky130_fd_pr__pfet_01v8_hvt w=0.975 l=0.15
XMP_T_1 SP TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.975 l=0.15
XMP_T_2 SP TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.975 l=0.15
XMP_T_3 SP TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.975 l=0.15
XMP_T_4 SP TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.975 l=0.15
.ENDS sbtbuf_2
