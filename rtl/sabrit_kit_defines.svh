// Kit cell views for simulation
// Select the functional views of sky130_fd_sc_hd, without power pins or timing
// checks, before the kit's Verilog is read.
`define FUNCTIONAL
`define UNIT_DELAY #1
