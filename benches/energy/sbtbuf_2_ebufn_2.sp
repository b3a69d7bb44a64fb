sbtbuf_2 against the kit's ebufn_2: supply charge and delay of one A edge each way, schematics
* tt, 1.8 V, 25 C, 20 fF on Z, A a 75 ps ramp (0 to 100%), TE_B = 0. ebufn_2 is the kit's CDL
* with its device lines renamed to the model library's subcircuits ($ROOT/build/energy).
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$ROOT/cells/sbtbuf_2.cdl"
.include "$ROOT/build/energy/ebufn_2.cdl"
.option temp=25
VOWN vown 0 1.8
VKIT vkit 0 1.8
VA a 0 pwl(0 0 1n 0 1.075n 1.8 6n 1.8 6.075n 0)
VTE te_b 0 0
XOWN a te_b 0 0 vown vown zown sbtbuf_2
XKIT a te_b 0 0 vkit vkit zkit sky130_fd_sc_hd__ebufn_2
COWN zown 0 20f
CKIT zkit 0 20f
.tran 2p 11n
.control
run
meas tran q_own_rise integ i(VOWN) from=0.8n to=5.8n
meas tran q_kit_rise integ i(VKIT) from=0.8n to=5.8n
meas tran q_own_fall integ i(VOWN) from=5.8n to=10.8n
meas tran q_kit_fall integ i(VKIT) from=5.8n to=10.8n
meas tran d_own_rise trig v(a) val=0.9 rise=1 targ v(zown) val=0.9 rise=1
meas tran d_kit_rise trig v(a) val=0.9 rise=1 targ v(zkit) val=0.9 rise=1
meas tran d_own_fall trig v(a) val=0.9 fall=1 targ v(zown) val=0.9 fall=1
meas tran d_kit_fall trig v(a) val=0.9 fall=1 targ v(zkit) val=0.9 fall=1
.endc
.end
