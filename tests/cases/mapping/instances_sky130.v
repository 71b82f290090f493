// Cells of sky130_fd_sc_hd that ABC does not map, placed by hand
module kit_instances (input data, enable_n, output bus);
    sky130_fd_sc_hd__ebufn_4 driver (.A(data), .TE_B(enable_n), .Z(bus));
endmodule
