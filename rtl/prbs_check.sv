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
  logic [62:0] stream;
  logic [31:0] miss;
  logic [31:0] checked;
  logic [5:0]  miss_count;
  logic [5:0]  checked_count;
  logic        quarter_errored;
  logic        word_errored_q;
  logic        word_zero_q;
  logic        word_errored;
  logic [31:0] errors_q;
  logic [31:0] errored_words_q;
  logic [47:0] bits_q;

  assign stream = {clk312_raw_i, history_q};

  // prediction from earlier bits
  always_comb begin
    for (int i = 0; i < 32; i++) begin
      if (clk312_prbs31_i) begin
        miss[i] = stream[31 + i] ^ stream[31 + i - 28] ^ stream[31 + i - 31];
      end else begin
        miss[i] = stream[31 + i] ^ stream[31 + i - 6] ^ stream[31 + i - 7];
      end
    end
  end

  // bits left out while slice 7 is the error slicer
  // A bit is skipped when it or either bit that predicts it came from slice 7.
  always_comb begin
    for (int i = 0; i < 32; i++) begin
      if (!clk312_skip_error_slice_i) begin
        checked[i] = 1'b1;
      end else if (clk312_prbs31_i) begin
        checked[i] = (i % 8 != 7) && (i % 8 != 3) && (i % 8 != 6);
      end else begin
        checked[i] = (i % 8 != 7) && (i % 8 != 5) && (i % 8 != 6);
      end
    end
  end

  always_comb begin
    miss_count    = '0;
    checked_count = '0;
    for (int i = 0; i < 32; i++) begin
      miss_count    = miss_count + 6'(miss[i] & checked[i]);
      checked_count = checked_count + 6'(checked[i]);
    end
  end

  assign quarter_errored = (miss_count != 6'd0);

  // A self-synchronising checker predicts zeros from zeros, so an all-zero
  // 128-bit word is counted as errored whatever the prediction says.
  assign word_errored = word_errored_q | quarter_errored |
                        (word_zero_q & (clk312_raw_i == 32'd0));

  always_ff @(posedge clk312_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q      <= '0;
      word_errored_q <= 1'b0;
      word_zero_q    <= 1'b1;
    end else begin
      history_q <= clk312_raw_i[31:1];
      if (clk312_slot_i == 2'd3) begin
        word_errored_q <= 1'b0;
        word_zero_q    <= 1'b1;
      end else begin
        word_errored_q <= word_errored_q | quarter_errored;
        word_zero_q    <= word_zero_q & (clk312_raw_i == 32'd0);
      end
    end
  end

  // counters
  always_ff @(posedge clk312_i or negedge rst_ni) begin
    if (!rst_ni) begin
      errors_q        <= '0;
      errored_words_q <= '0;
      bits_q          <= '0;
    end else if (clk312_clear_i) begin
      errors_q        <= '0;
      errored_words_q <= '0;
      bits_q          <= '0;
    end else if (clk312_count_i) begin
      if (errors_q <= 32'hFFFF_FFFF - 32'd32) begin
        errors_q <= errors_q + 32'(miss_count);
      end
      if (clk312_slot_i == 2'd3 && word_errored && errored_words_q != 32'hFFFF_FFFF) begin
        errored_words_q <= errored_words_q + 32'd1;
      end
      bits_q <= bits_q + 48'(checked_count);
    end
  end

  assign clk312_word_done_o     = (clk312_slot_i == 2'd3);
  assign clk312_word_errored_o  = word_errored;
  assign clk312_errors_o        = errors_q;
  assign clk312_errored_words_o = errored_words_q;
  assign clk312_bits_o          = bits_q;

endmodule
