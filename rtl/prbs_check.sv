// -----------------------------------------------------------------------------
// prbs_check.sv  self-synchronising PRBS7 and PRBS31 checker
// -----------------------------------------------------------------------------

module prbs_check (
  input  logic        clk312_i,
  input  logic        rst_ni,
  input  logic [31:0] clk312_raw_i,
  input  logic [1:0]  clk312_slot_i,
  input  logic        clk312_prbs31_i,
  input  logic        clk312_skip_error_slice_i,
  input  logic        clk312_count_i,
  input  logic        clk312_clear_i,
  output logic        clk312_word_done_o,
  output logic        clk312_word_errored_o,
  output logic [31:0] clk312_errors_o,
  output logic [31:0] clk312_errored_words_o,
  output logic [47:0] clk312_bits_o
);

  logic [30:0] history_q;
  logic        prbs31_q;
  logic        skip_q;
  logic        count_q;
  logic [31:0] miss_q;
  logic        raw_zero_q;
  logic        last_q;
  logic        count_miss_q;
  logic [3:0]  byte_misses_q [4];
  logic        count_stage_q;
  logic [5:0]  errors_add_q;
  logic        errors_count_q;
  logic [5:0]  checked_count_q;
  logic        word_errored_q;
  logic        word_zero_q;
  logic        word_done_q;
  logic        word_result_q;
  logic [31:0] errors;
  logic [31:0] errored_words;
  logic [47:0] bits;

  // bits left out while slice 7 is the error slicer
  // A bit is skipped when it or either bit that predicts it came from slice 7.
  function automatic logic [31:0] checked_bits(input logic skip, input logic prbs31);
    logic [7:0] lane;
    lane = !skip ? 8'hFF : (prbs31 ? 8'b0011_0111 : 8'b0001_1111);
    return {4{lane}};
  endfunction

  // mode, retimed
  // The pattern, the skipped slice and the count enable take effect one clock
  // after they change, which cuts their decode out of the checker's paths.
  always_ff @(posedge clk312_i or negedge rst_ni) begin
    if (!rst_ni) begin
      prbs31_q        <= 1'b0;
      skip_q          <= 1'b0;
      count_q         <= 1'b0;
      checked_count_q <= '0;
    end else begin
      prbs31_q        <= clk312_prbs31_i;
      skip_q          <= clk312_skip_error_slice_i;
      count_q         <= clk312_count_i;
      checked_count_q <= 6'($countones(checked_bits(clk312_skip_error_slice_i, clk312_prbs31_i)));
    end
  end

  // The misses are registered first, and the word's verdict on the next
  // clock, so word_done_o follows the word's last quarter by two clocks. The
  // error count trails it by two more clocks.
  always_ff @(posedge clk312_i or negedge rst_ni) begin
    logic [62:0] stream;
    logic [31:0] miss;
    logic        errored;
    logic        zero;
    if (!rst_ni) begin
      // Temporaries are set under reset too, because yosys-slang wants a
      // value for every variable of an asynchronously reset block.
      stream  = '0;
      miss    = '0;
      errored = '0;
      zero    = '0;

      history_q       <= '0;
      miss_q          <= '0;
      raw_zero_q      <= 1'b0;
      last_q          <= 1'b0;
      count_miss_q    <= 1'b0;
      for (int k = 0; k < 4; k++) begin
        byte_misses_q[k] <= '0;
      end
      count_stage_q    <= 1'b0;
      errors_add_q    <= '0;
      errors_count_q  <= 1'b0;
      word_errored_q  <= 1'b0;
      word_zero_q     <= 1'b1;
      word_done_q     <= 1'b0;
      word_result_q   <= 1'b0;
    end else begin
      stream = {clk312_raw_i, history_q};
      if (prbs31_q) begin
        miss = stream[62:31] ^ stream[34:3] ^ stream[31:0];
      end else begin
        miss = stream[62:31] ^ stream[56:25] ^ stream[55:24];
      end
      miss = miss & checked_bits(skip_q, prbs31_q);

      history_q    <= clk312_raw_i[31:1];
      miss_q       <= miss;
      raw_zero_q   <= (clk312_raw_i == 32'd0);
      last_q       <= (clk312_slot_i == 2'd3);
      count_miss_q <= count_q;

      // A self-synchronising checker predicts zeros from zeros, so an
      // all-zero 128-bit word is errored whatever the prediction says.
      errored = word_errored_q || miss_q != 32'd0;
      zero    = word_zero_q && raw_zero_q;

      word_done_q <= last_q;
      if (last_q) begin
        word_result_q  <= errored || zero;
        word_errored_q <= 1'b0;
        word_zero_q    <= 1'b1;
      end else begin
        word_errored_q <= errored;
        word_zero_q    <= zero;
      end

      // ones count, one stage each
      for (int k = 0; k < 4; k++) begin
        byte_misses_q[k] <= 4'($countones(miss_q[8 * k +: 8]));
      end
      count_stage_q  <= count_miss_q;
      errors_add_q   <= 6'(byte_misses_q[0]) + 6'(byte_misses_q[1]) +
                        6'(byte_misses_q[2]) + 6'(byte_misses_q[3]);
      errors_count_q <= count_stage_q;
    end
  end

  // counters
  wide_count #(
    .WIDTH      (32),
    .WORD_MAX   (128),
    .SATURATE   (1'b1)
  ) u_errors (
    .clk312_i        (clk312_i),
    .rst_ni          (rst_ni),
    .clk312_clear_i  (clk312_clear_i),
    .clk312_slot_i   (clk312_slot_i),
    .clk312_enable_i (errors_count_q),
    .clk312_amount_i (errors_add_q),
    .clk312_count_o  (errors)
  );

  wide_count #(
    .WIDTH      (32),
    .WORD_MAX   (1),
    .SATURATE   (1'b1)
  ) u_errored_words (
    .clk312_i        (clk312_i),
    .rst_ni          (rst_ni),
    .clk312_clear_i  (clk312_clear_i),
    .clk312_slot_i   (clk312_slot_i),
    .clk312_enable_i (count_q && word_done_q && word_result_q),
    .clk312_amount_i (6'd1),
    .clk312_count_o  (errored_words)
  );

  wide_count #(
    .WIDTH      (48),
    .WORD_MAX   (128),
    .SATURATE   (1'b0)
  ) u_bits (
    .clk312_i        (clk312_i),
    .rst_ni          (rst_ni),
    .clk312_clear_i  (clk312_clear_i),
    .clk312_slot_i   (clk312_slot_i),
    .clk312_enable_i (count_q),
    .clk312_amount_i (checked_count_q),
    .clk312_count_o  (bits)
  );

  assign clk312_word_done_o     = word_done_q;
  assign clk312_word_errored_o  = word_result_q;
  assign clk312_errors_o        = errors;
  assign clk312_errored_words_o = errored_words;
  assign clk312_bits_o          = bits;

endmodule
