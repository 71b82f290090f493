// Cells of sg13g2_stdcell that ABC does not map, placed by hand
module kit_instances (input data, enable_n, output bus);
    sg13g2_ebufn_2 driver (.A(data), .TE_B(enable_n), .Z(bus));
endmodule
