// -----------------------------------------------------------------------------
// rx_logic_tb.sv  rx_logic with a four-word feed for the cocotb bench
// -----------------------------------------------------------------------------

// The bench writes 128 decisions at once and reads every code in one vector,
// four times less often than clk312, because the Python side costs far more
// per call than the logic does per clock.

module rx_logic_tb (
  input  logic         clk312_i,
  input  logic         rst_ni,
  input  logic [127:0] lane_words_i,
  input  logic [31:0]  lane_first_i,
  output logic         lane_load_o,
  output logic [31:0]  lane_raw_first_o,
  output logic [83:0]  lane_codes_o,
  output logic         clk78_o,
  output logic [127:0] clk78_data_o,
  output logic         clk78_data_valid_o,
  output logic         en_data_o,
  output logic         en_clk_o,
  input  logic [7:0]   clk78_reg_addr_i,
  input  logic [31:0]  clk78_reg_wdata_i,
  input  logic         clk78_reg_write_i,
  output logic [31:0]  clk78_reg_rdata_o
);

  logic [1:0]   count_q;
  logic [127:0] words_q;
  logic [31:0]  q_q;
  logic         load_q;
  logic [31:0]  first_q;
  logic [31:0]  q_first_q;
  logic [31:0]  raw_first_q;
  logic [5:0]   interp_code;
  logic [14:0]  taps_shared;
  logic [14:0]  taps_error;
  logic [47:0]  offsets;

  always_ff @(posedge clk312_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q <= 2'd0;
      words_q <= '0;
      q_q     <= '0;
      load_q  <= 1'b0;
      first_q     <= '0;
      q_first_q   <= '0;
      raw_first_q <= '0;
    end else begin
      count_q     <= count_q + 2'd1;
      q_q         <= words_q[32 * count_q +: 32];
      q_first_q   <= first_q + 32'(32 * count_q);
      raw_first_q <= q_first_q;
      load_q      <= (count_q == 2'd3);
      if (count_q == 2'd3) begin
        words_q <= lane_words_i;
        first_q <= lane_first_i;
      end
    end
  end

  // decision index of bit 0 of the word that rx_logic holds as raw
  assign lane_raw_first_o = raw_first_q;

  assign lane_load_o  = load_q;
  assign lane_codes_o = {offsets, taps_error, taps_shared, interp_code};

  rx_logic u_dut (
    .clk312_i             (clk312_i),
    .rst_ni               (rst_ni),
    .clk312_q_i           (q_q),
    .clk78_o              (clk78_o),
    .clk78_data_o         (clk78_data_o),
    .clk78_data_valid_o   (clk78_data_valid_o),
    .clk312_interp_code_o (interp_code),
    .clk312_taps_shared_o (taps_shared),
    .clk312_taps_error_o  (taps_error),
    .clk312_offsets_o     (offsets),
    .en_data_o            (en_data_o),
    .en_clk_o             (en_clk_o),
    .clk78_reg_addr_i     (clk78_reg_addr_i),
    .clk78_reg_wdata_i    (clk78_reg_wdata_i),
    .clk78_reg_write_i    (clk78_reg_write_i),
    .clk78_reg_rdata_o    (clk78_reg_rdata_o)
  );

endmodule
