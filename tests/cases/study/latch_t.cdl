* latch_t: a transmission-gate latch with a clocked feedback inverter, the Vt study's rule case.
* Written for the test; the device names say nothing to the study, which reads the structure.
.SUBCKT latch_t D GATE VGND VNB VPB VPWR Q Q_N
XA GB GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB GB GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC D GATE N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD D GB N1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XE N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG KP N2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XH N1 GATE KP VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI N1 GB KN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XJ KN N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK Q N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XL Q N2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM Q_N N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN Q_N N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS latch_t
