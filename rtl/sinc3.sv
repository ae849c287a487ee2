module sinc3 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bitstream,
    output logic [12:0] word,
    output logic        strobe
);

  // modular arithmetic, so 13 bits hold the full 0 to 4096 sum
  localparam int Width = 13;
  localparam logic [Width-1:0] Midscale = 13'd2048;

  logic [3:0] phase;
  logic [Width-1:0] integrator1, integrator2, integrator3;
  logic [Width-1:0] delay1, delay2, delay3;
  logic [Width-1:0] comb1, comb2, comb3;

  // combs at the word rate
  assign comb1 = integrator3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= '0;
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
      delay1      <= '0;
      delay2      <= '0;
      delay3      <= '0;
      word        <= '0;
      strobe      <= 1'b0;
    end else begin
      // the bit enters as 0 or 1, never as -1 or +1
      integrator1 <= integrator1 + {{(Width - 1) {1'b0}}, bitstream};
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;

      phase  <= phase + 4'd1;
      strobe <= phase == 4'd15;
      if (phase == 4'd15) begin
        delay1 <= integrator3;
        delay2 <= comb1;
        delay3 <= comb2;
        word   <= comb3 - Midscale;
      end
    end
  end

endmodule
