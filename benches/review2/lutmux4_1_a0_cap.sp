lutmux4_1 A0 pin capacitance, path selected against path not selected (second review, case 1)
* Schematic netlist (cells/lutmux4_1.cdl), tt corner, 1.8 V, 25 C. A0 is driven by a 1 ns ramp;
* the charge that its source gives, over the swing, is the pin capacitance. S1 = 0 in both runs;
* S0 = 0 selects A0 (its transmission gate and the S1 = 0 gate pass it to the buffer), S0 = 1 not.
.param vdd=1.8 s0=0
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$ROOT/cells/lutmux4_1.cdl"
.option temp=25
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VS0 s0 0 {s0}
VS1 s1 0 0
VA1 a1 0 0
VA2 a2 0 0
VA3 a3 0 0
VA0 a0 0 pwl(0 0 1n 0 2n {vdd})
Xdut a0 a1 a2 a3 s0 s1 vgnd vgnd vpwr vpwr x lutmux4_1
.control
set noaskquit
let runs = 0
foreach s0val 0 1.8
  alterparam s0 = $s0val
  reset
  tran 5p 6n
  meas tran q_a0 integ i(VA0) from=0.5n to=6n
  let c_ff = -q_a0 / 1.8 * 1e15
  if $s0val = 0
    echo "cap_a0_selected_ff = $&c_ff"
  else
    echo "cap_a0_unselected_ff = $&c_ff"
  end
end
.endc
.end
