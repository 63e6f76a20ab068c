// -----------------------------------------------------------------------------
// deser.sv  two 1:2 stages and the word rotation
// -----------------------------------------------------------------------------

module deser (
  input  logic         clk312_i,
  input  logic         rst_ni,
  input  logic [31:0]  clk312_q_i,
  input  logic [6:0]   clk312_rotation_i,
  output logic [31:0]  clk312_raw_o,
  output logic [1:0]   clk312_slot_o,
  output logic         clk312_strobe_o,
  output logic         clk78_o,
  output logic [127:0] clk78_data_o
);

  logic [31:0]  raw_q;
  logic [1:0]   slot_q;
  logic         last_q;
  logic [31:0]  half_q;
  logic [63:0]  pair_q;
  logic [127:0] word_q;
  logic [127:0] word_prev_q;
  logic [127:0] data_q;
  logic [255:0] history;
  logic [134:0] coarse_q;
  logic [2:0]   fine_q;

  // capture and slot count
  // slot_q is the slot of the quarter now in raw_q, so the two move together.
  always_ff @(posedge clk312_i or negedge rst_ni) begin
    if (!rst_ni) begin
      raw_q  <= '0;
      slot_q <= 2'd0;
      last_q <= 1'b0;
    end else begin
      raw_q  <= clk312_q_i;
      slot_q <= slot_q + 2'd1;
      last_q <= (slot_q == 2'd2);
    end
  end

  // first 1:2 stage
  always_ff @(posedge clk312_i or negedge rst_ni) begin
    if (!rst_ni) begin
      half_q <= '0;
    end else if (!slot_q[0]) begin
      half_q <= raw_q;
    end
  end

  // second 1:2 stage
  always_ff @(posedge clk312_i or negedge rst_ni) begin
    if (!rst_ni) begin
      pair_q      <= '0;
      word_q      <= '0;
      word_prev_q <= '0;
    end else if (slot_q == 2'd1) begin
      pair_q <= {raw_q, half_q};
    end else if (last_q) begin
      word_q      <= {raw_q, half_q, pair_q};
      word_prev_q <= word_q;
    end
  end

  // word rotation
  assign history = {word_q, word_prev_q};

  // The words are turned by whole bytes in slot 1, while they hold, and by
  // the bits left in slot 3. The rotated word is taken on the clk312 edge
  // that drops clk78, half a word clock away from the edge that the register
  // port is timed to.
  always_ff @(posedge clk312_i or negedge rst_ni) begin
    if (!rst_ni) begin
      coarse_q <= '0;
      fine_q   <= '0;
      data_q   <= '0;
    end else begin
      if (slot_q == 2'd1) begin
        coarse_q <= history[{clk312_rotation_i[6:3], 3'b000} +: 135];
        fine_q   <= clk312_rotation_i[2:0];
      end
      if (slot_q == 2'd3) begin
        data_q <= coarse_q[fine_q +: 128];
      end
    end
  end

  assign clk312_raw_o    = raw_q;
  assign clk312_slot_o   = slot_q;
  assign clk312_strobe_o = (slot_q == 2'd3);
  assign clk78_o         = slot_q[1];
  assign clk78_data_o    = data_q;

endmodule
