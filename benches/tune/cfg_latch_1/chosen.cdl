* cfg_latch_1: static configuration latch, transparent while GATE is high.
* Design study row l11 (reports/tune/cfg_latch_1.md): gate inverter 0.42/0.42, write gate 0.42/0.55, forward inverter 0.42/0.42, Q inverter 0.42/0.64, Q_N inverter 0.42/0.42, clocked feedback 0.42.
* Written by `omtix tune cfg_latch_1` on the sources of commit a20c0e2; made again by the study, not edited.
* Kit mix: pfet_01v8_hvt, nfet_01v8. D passes a transmission gate to the storage node N1 while GATE = 1; the feedback holds N1 while GATE = 0. Q = D (through N2), Q_N = not D (from N1).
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
