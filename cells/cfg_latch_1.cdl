* cfg_latch_1: static configuration latch, transparent while GATE is high.
* Design study row l11 (reports/tune/cfg_latch_1.md), copied from benches/tune/cfg_latch_1/chosen.cdl,
* which `omtix tune cfg_latch_1` writes: write gate pFET 0.55 um and Q inverter pFET 0.64 um.
* Kit mix: pfet_01v8_hvt, nfet_01v8. D passes a transmission gate to the storage node N1 while
* GATE = 1; a clocked inverter holds N1 while GATE = 0. Q = D (through N2), Q_N = not D (from N1).
.SUBCKT cfg_latch_1 D GATE VGND VNB VPB VPWR Q Q_N
* gate inverter
XMN_G GB GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_G GB GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* write transmission gate
XMN_T D GATE N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_T D GB N1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
* forward inverter
XMN_F N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_F N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* clocked feedback inverter, on while GATE = 0
XMP_K1 KP N2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_K2 N1 GATE KP VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_K2 N1 GB KN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_K1 KN N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* outputs
XMN_Q Q N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_Q Q N2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN_QN Q_N N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_QN Q_N N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS cfg_latch_1
