"""Omtix: an eFPGA add-on cell library for sky130A beside sky130_fd_sc_hd."""
