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
  logic        word_errored_q;
  logic        word_zero_q;
  logic        word_done_q;
  logic        word_result_q;
  logic [31:0] errors_q;
  logic [31:0] errored_words_q;
  logic [47:0] bits_q;

  // bits left out while slice 7 is the error slicer
  // A bit is skipped when it or either bit that predicts it came from slice 7.
  function automatic logic [31:0] checked_bits(input logic skip, input logic prbs31);
    logic [7:0] lane;
    lane = !skip ? 8'hFF : (prbs31 ? 8'b0011_0111 : 8'b0001_1111);
    return {4{lane}};
  endfunction

  // The word's verdict is registered, so word_done_o follows the word's last
  // quarter by one clock.
  always_ff @(posedge clk312_i or negedge rst_ni) begin
    logic [62:0] stream;
    logic [31:0] miss;
    logic [31:0] checked;
    logic [5:0]  miss_count;
    logic [5:0]  checked_count;
    logic        errored;
    logic        zero;
    if (!rst_ni) begin
      // Temporaries are set under reset too, because yosys-slang wants a
      // value for every variable of an asynchronously reset block.
      stream        = '0;
      miss          = '0;
      checked       = '0;
      miss_count    = '0;
      checked_count = '0;
      errored       = '0;
      zero          = '0;

      history_q       <= '0;
      word_errored_q  <= 1'b0;
      word_zero_q     <= 1'b1;
      word_done_q     <= 1'b0;
      word_result_q   <= 1'b0;
      errors_q        <= '0;
      errored_words_q <= '0;
      bits_q          <= '0;
    end else begin
      stream  = {clk312_raw_i, history_q};
      checked = checked_bits(clk312_skip_error_slice_i, clk312_prbs31_i);
      if (clk312_prbs31_i) begin
        miss = stream[62:31] ^ stream[34:3] ^ stream[31:0];
      end else begin
        miss = stream[62:31] ^ stream[56:25] ^ stream[55:24];
      end
      miss          = miss & checked;
      miss_count    = 6'($countones(miss));
      checked_count = 6'($countones(checked));

      // A self-synchronising checker predicts zeros from zeros, so an
      // all-zero 128-bit word is errored whatever the prediction says.
      errored = word_errored_q || miss_count != 6'd0;
      zero    = word_zero_q && clk312_raw_i == 32'd0;

      history_q   <= clk312_raw_i[31:1];
      word_done_q <= (clk312_slot_i == 2'd3);
      if (clk312_slot_i == 2'd3) begin
        word_result_q  <= errored || zero;
        word_errored_q <= 1'b0;
        word_zero_q    <= 1'b1;
      end else begin
        word_errored_q <= errored;
        word_zero_q    <= zero;
      end

      // counters
      if (clk312_clear_i) begin
        errors_q        <= '0;
        errored_words_q <= '0;
        bits_q          <= '0;
      end else if (clk312_count_i) begin
        if (errors_q <= 32'hFFFF_FFFF - 32'd32) begin
          errors_q <= errors_q + 32'(miss_count);
        end
        if (clk312_slot_i == 2'd3 && (errored || zero) && errored_words_q != 32'hFFFF_FFFF) begin
          errored_words_q <= errored_words_q + 32'd1;
        end
        bits_q <= bits_q + 48'(checked_count);
      end
    end
  end

  assign clk312_word_done_o     = word_done_q;
  assign clk312_word_errored_o  = word_result_q;
  assign clk312_errors_o        = errors_q;
  assign clk312_errored_words_o = errored_words_q;
  assign clk312_bits_o          = bits_q;

endmodule
