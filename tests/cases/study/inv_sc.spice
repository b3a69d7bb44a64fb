* inv_sc: an inverter of the kit's standard-Vt devices, the Vt study's crowbar test case.
* Written for the test; diffusion and wiring as a drawn 0.42/0.42 inverter would roughly have.
.subckt inv_sc A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
Cw0 A Y 5e-17
Cw1 A VGND 1e-16
Cw2 Y VGND 2e-16
Cw3 Y VPWR 1e-16
.ends inv_sc
