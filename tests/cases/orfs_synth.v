module swante_demo (clk, a, y);
  input clk;
  input a;
  output y;
  wire n1;
  swante_dom_and2_1 \dom_stage[0].cell  (.A(a), .B(a), .CLK(clk), .Y(n1));
  swante_twin_and2_1 \twin_stage[0].cell  (.A(a), .B(n1), .CLK(clk), .Y(y));
  sg13g2_inv_1 _1_ (.A(a), .Y(n2));
endmodule
