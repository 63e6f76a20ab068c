// -----------------------------------------------------------------------------
// wide_count.sv  word-paced counter with registered segment carries
// -----------------------------------------------------------------------------

// The amounts of a word's four clocks are summed first, and the sum enters
// the count in slot 3. The 8-bit low segment adds it on that clock, and each
// segment above takes the carry from the one below on the next clock, so
// every carry has settled before the next slot 3, where the register port
// samples the count. The synthesised ripple carries of a plain add missed the
// clock at the slow corner.
module wide_count #(
  parameter int unsigned WIDTH      = 32,
  parameter int unsigned WORD_MAX   = 128,
  parameter bit          SATURATE   = 1'b1
) (
  input  logic             clk312_i,
  input  logic             rst_ni,
  input  logic             clk312_clear_i,
  input  logic [1:0]       clk312_slot_i,
  input  logic             clk312_enable_i,
  input  logic [5:0]       clk312_amount_i,
  output logic [WIDTH-1:0] clk312_count_o
);

  // segments of 8, 12, 12 and up to 16
  localparam logic [15:0] TopMask = 16'((64'd1 << (WIDTH - 32)) - 64'd1);

  logic [7:0]  part_q;
  logic [7:0]  word_q;
  logic [7:0]  amount;
  logic [7:0]  low_q;
  logic [11:0] middle_q;
  logic [11:0] upper_q;
  logic [15:0] top_q;
  logic        middle_carry_q;
  logic        upper_carry_q;
  logic        top_carry_q;
  logic [8:0]  low_sum;
  logic        hold;

  // Saturation holds the count once one more word's sum could pass the top.
  assign hold = SATURATE && &middle_q && &upper_q && &(top_q | ~TopMask) &&
                32'(low_q) + WORD_MAX > 32'd255;

  assign amount  = clk312_enable_i ? 8'(clk312_amount_i) : 8'd0;
  assign low_sum = {1'b0, low_q} + {1'b0, word_q};

  always_ff @(posedge clk312_i or negedge rst_ni) begin
    if (!rst_ni) begin
      part_q         <= '0;
      word_q         <= '0;
      low_q          <= '0;
      middle_q       <= '0;
      upper_q        <= '0;
      top_q          <= '0;
      middle_carry_q <= 1'b0;
      upper_carry_q  <= 1'b0;
      top_carry_q    <= 1'b0;
    end else if (clk312_clear_i) begin
      part_q         <= '0;
      word_q         <= '0;
      low_q          <= '0;
      middle_q       <= '0;
      upper_q        <= '0;
      top_q          <= '0;
      middle_carry_q <= 1'b0;
      upper_carry_q  <= 1'b0;
      top_carry_q    <= 1'b0;
    end else begin
      if (clk312_slot_i == 2'd2) begin
        word_q <= part_q + amount;
        part_q <= '0;
      end else begin
        part_q <= part_q + amount;
      end

      middle_carry_q <= 1'b0;
      if (clk312_slot_i == 2'd3 && !hold) begin
        low_q          <= low_sum[7:0];
        middle_carry_q <= low_sum[8];
      end

      upper_carry_q <= middle_carry_q && &middle_q;
      if (middle_carry_q) begin
        middle_q <= middle_q + 12'd1;
      end

      top_carry_q <= upper_carry_q && &upper_q;
      if (upper_carry_q) begin
        upper_q <= upper_q + 12'd1;
      end

      if (top_carry_q) begin
        top_q <= top_q + 16'd1;
      end
    end
  end

  assign clk312_count_o = WIDTH'({top_q, upper_q, middle_q, low_q});

endmodule
