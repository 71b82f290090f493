// Logic for the mapping gate, which the written cells of either kit can cover
module mapping_design (
    input        a, b, c, d, e,
    input  [3:0] data,
    input  [1:0] select,
    input        x, y, carry_in,
    input        enable_n,
    input        clock, flop_data, scan_data, scan_enable, reset_n, set_n,
    output       and_or_invert, or_and_invert,
    output       mux, mux_inverted,
    output       sum, carry,
    output       same, plain,
    output       bus,
    output       q, q_n
);
    assign and_or_invert = ~((a & b) | (c & d) | e);
    assign or_and_invert = ~((~a | ~d) & (b | e));
    assign mux = data[select];
    assign mux_inverted = ~(select[0] ? data[2] : data[3]);
    assign {carry, sum} = x + y + carry_in;
    assign same = ~(c ^ y);
    assign plain = ~(x & e) ^ (d | ~b);

    // Cells ABC cannot map, placed from the kit's own file
    kit_instances kit (
        .data(a ^ data[0]), .enable_n(enable_n), .bus(bus),
        .clock(clock), .flop_data(~(flop_data & b) ^ c), .scan_data(scan_data), .scan_enable(scan_enable),
        .reset_n(reset_n), .set_n(set_n), .q(q), .q_n(q_n)
    );
endmodule
