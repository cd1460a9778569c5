module swante_demo (clk,
    a,
    y);
 input clk;
 input a;
 output y;

 wire n1;

 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 swante_twin_and2_1 \twin_stage[0].cell  (.A(a),
    .B(n1),
    .CLK(clknet_0_clk),
    .Y(y));
 swante_dom_and2_1 \dom_stage[0].cell  (.A(a),
    .B(a),
    .CLK(clknet_0_clk),
    .Y(n1));
endmodule
