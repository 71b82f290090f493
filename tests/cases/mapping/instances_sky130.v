// Cells of sky130_fd_sc_hd that ABC does not map, placed by hand
module kit_instances (
    input  data, enable_n,
    input  clock, flop_data, scan_data, scan_enable, reset_n, set_n,
    output bus, q, q_n
);
    sky130_fd_sc_hd__ebufn_4 driver (.A(data), .TE_B(enable_n), .Z(bus));

    // The sdfxtp has neither reset nor set nor an inverted output. We leave
    // reset_n and set_n unconnected, and q_n comes from an inverter that ABC
    // maps like the rest of the logic.
    sky130_fd_sc_hd__sdfxtp_1 flop (.CLK(clock), .D(flop_data), .SCD(scan_data), .SCE(scan_enable), .Q(q));
    assign q_n = ~q;
endmodule
