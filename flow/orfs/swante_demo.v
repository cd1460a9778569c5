// Every SWANTE row cell among kit flip-flops and static logic.
module swante_demo (
  input  wire       clk,
  input  wire       rst_n,
  input  wire [7:0] a,
  input  wire [7:0] b,
  input  wire       gate,
  output reg  [3:0] y,
  output reg  [1:0] q
);

  // LAUNCH
  // Domino inputs change in precharge only, so they are launched on the falling edge.
  reg [7:0] ra;
  reg       rgate;
  always @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ra <= 8'd0;
      rgate <= 1'b0;
    end else begin
      ra <= a ^ {ra[6:0], ra[7]};
      rgate <= gate;
    end
  end
  wire [7:0] rb = b & {ra[0], ra[7:1]};

  // DOMINO AND2 CELLS
  wire [7:0] dom;
  wire [3:0] twin, nt;
  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : dom_stage
      swante_dom_and2_1 cell (.CLK(clk), .A(ra[i]), .B(rb[i]), .Y(dom[i]));
    end
    for (i = 0; i < 4; i = i + 1) begin : twin_stage
      swante_twin_and2_1 cell (.CLK(clk), .A(ra[i] | rb[i + 4]), .B(rb[i]), .Y(twin[i]));
    end
    // a domino chain: each stage's Y is the next one's A
    wire [4:0] chain = {nt, ra[4]};
    for (i = 0; i < 4; i = i + 1) begin : int_stage
      swante_int_and2_1 cell (.CLK(clk), .A(chain[i]), .B(ra[i] ^ rb[i]), .Y(nt[i]));
    end
  endgenerate

  // DICE LATCHES
  wire [1:0] held;
  swante_dice_dlhq_1 latch0 (.GATE(rgate), .D(^dom), .Q(held[0]));
  swante_dice_dlhq_1 latch1 (.GATE(rgate), .D(^(twin ^ nt)), .Q(held[1]));

  // CAPTURE
  // at the end of evaluation, before precharge pulls the outputs low
  always @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      y <= 4'd0;
      q <= 2'd0;
    end else begin
      y <= dom[3:0] ^ dom[7:4] ^ twin ^ nt;
      q <= held;
    end
  end

endmodule
