* cfg_latch_1: static configuration latch, transparent while GATE is high.
* Design study row l5 (reports/tune/cfg_latch_1.md), written by the row's call of latch() in
* benches/tune/cfg_latch_1/candidates.py: write gate pFET 0.64 um, Q inverter pFET 0.975 um,
* every other device 0.42 um.
* It is drawn in place of the study's chosen row l11, which missed dlxtp_1's delay once drawn
* (write1 425.5 ps against 419.8 at tt, estimated 410.6). Of the rows within 2% of the least
* eligible energy (l1, l2, l5, l8, l11, l12), l5 has the widest estimated delay margin, 7% at
* tt, twice the estimate's error on the drawn l11 (reports/tune/cfg_latch_1-drawn.md).
* Kit mix: pfet_01v8_hvt, nfet_01v8. D passes a transmission gate to the storage node N1 while
* GATE = 1; a clocked inverter holds N1 while GATE = 0. Q = D (through N2), Q_N = not D (from N1).
.SUBCKT cfg_latch_1 D GATE VGND VNB VPB VPWR Q Q_N
* gate inverter
XMN_G GB GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_G GB GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* write transmission gate
XMN_T D GATE N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_T D GB N1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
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
XMP_Q Q N2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.975 l=0.15
XMN_QN Q_N N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_QN Q_N N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS cfg_latch_1
