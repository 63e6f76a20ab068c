// -----------------------------------------------------------------------------
// sslms.sv  sign-sign LMS on the error slicer, PRBS7 lock
// -----------------------------------------------------------------------------

module sslms #(
  parameter int unsigned RUN_CLOCKS  = 4096,
  parameter int unsigned LOCK_WORDS  = 4,
  parameter int unsigned REF_START   = 8
) (
  input  logic        clk312_i,
  input  logic        rst_ni,
  input  logic [31:0] clk312_raw_i,
  input  logic        clk312_lock_i,
  input  logic        clk312_start_i,
  input  logic [14:0] clk312_taps_start_i,
  input  logic [5:0]  clk312_trim_i,
  output logic        clk312_locked_o,
  output logic [6:0]  clk312_lock_state_o,
  output logic        clk312_active_o,
  output logic [14:0] clk312_taps_o,
  output logic [5:0]  clk312_offset_o,
  output logic [14:0] clk312_taps_result_o,
  output logic        clk312_done_o
);

  localparam int unsigned Excess   = 10;
  localparam int unsigned RefExcess = 4;
  localparam int signed   AccLimit = 15 <<< Excess;

  typedef enum logic [2:0] {Idle, Wait, Run, Average} state_e;

  // ---------------------------------------------------------------------------
  // Lock and updates
  // ---------------------------------------------------------------------------

  // The generator is seeded from bits 0 to 6 of a word, which are slices 0
  // to 6 and never the error slicer, and is locked after LOCK_WORDS words
  // whose slices 0 to 6 all match it.

  state_e              mode_q;
  logic                minus_q;
  logic [15:0]         clocks_q;
  logic [6:0]          state_q;
  logic [2:0]          clean_words_q;
  logic                locked_q;
  logic                locked_prev_q;
  logic [31:0]         predicted_prev_q;
  logic [31:0]         raw_prev_q;
  logic signed [17:0]  acc_q     [3];
  logic signed [17:0]  acc_plus_q[3];
  logic signed [17:0]  start_acc [3];
  logic signed [11:0]  ref_q;
  logic signed [4:0]   taps_now  [3];
  logic signed [4:0]   taps_avg  [3];
  logic [14:0]         taps_result_q;
  logic                done_q;
  logic signed [7:0]   offset;

  function automatic logic [38:0] prbs7_run(input logic [6:0] start);
    logic [38:0] bits;
    bits[6:0] = start;
    for (int n = 7; n < 39; n++) begin
      bits[n] = bits[n - 6] ^ bits[n - 7];
    end
    return bits;
  endfunction

  function automatic logic signed [4:0] tap_value(input logic [4:0] code);
    return code[4] ? -$signed({1'b0, code[3:0]}) : $signed({1'b0, code[3:0]});
  endfunction

  function automatic logic [4:0] tap_code(input logic signed [4:0] value);
    return value < 0 ? {1'b1, 4'(-value)} : {1'b0, 4'(value)};
  endfunction

  function automatic logic signed [4:0] tap_round(input logic signed [17:0] acc);
    logic signed [17:0] rounded;
    rounded = (acc + 18'sd512) >>> Excess;
    if (rounded > 18'sd15) begin
      return 5'sd15;
    end else if (rounded < -18'sd15) begin
      return -5'sd15;
    end
    return 5'(rounded);
  endfunction

  function automatic logic signed [17:0] clamp_acc(input logic signed [17:0] acc);
    if (acc > 18'(AccLimit)) begin
      return 18'(AccLimit);
    end else if (acc < -18'(AccLimit)) begin
      return -18'(AccLimit);
    end
    return acc;
  endfunction

  for (genvar j = 0; j < 3; j++) begin : g_taps
    assign start_acc[j] = 18'(tap_value(clk312_taps_start_i[5 * j +: 5])) <<< Excess;
    assign taps_now[j]  = tap_round(acc_q[j]);
    assign taps_avg[j]  = tap_round((acc_q[j] + acc_plus_q[j]) >>> 1);
  end

  // lock
  always_ff @(posedge clk312_i or negedge rst_ni) begin
    logic [38:0] run;
    logic [31:0] predicted;
    logic        mismatch;
    if (!rst_ni) begin
      // Temporaries are set under reset too, because yosys-slang wants a
      // value for every variable of an asynchronously reset block.
      run       = '0;
      predicted = '0;
      mismatch  = '0;

      state_q          <= '0;
      clean_words_q    <= '0;
      locked_q         <= 1'b0;
      locked_prev_q    <= 1'b0;
      predicted_prev_q <= '0;
      raw_prev_q       <= '0;
    end else begin
      if (locked_q || clean_words_q != 3'd0) begin
        run       = prbs7_run(state_q);
        predicted = run[38:7];
      end else begin
        run       = prbs7_run(clk312_raw_i[6:0]);
        predicted = run[31:0];
      end
      mismatch = ((predicted ^ clk312_raw_i) & 32'h7F7F_7F7F) != 32'd0;

      locked_prev_q    <= locked_q;
      predicted_prev_q <= predicted;
      raw_prev_q       <= clk312_raw_i;
      if (!clk312_lock_i || mismatch) begin
        state_q       <= '0;
        clean_words_q <= '0;
        locked_q      <= 1'b0;
      end else begin
        state_q <= predicted[31:25];
        if (clean_words_q == 3'(LOCK_WORDS - 1)) begin
          locked_q <= 1'b1;
        end else begin
          clean_words_q <= clean_words_q + 3'd1;
        end
      end
    end
  end

  // sign-sign updates
  // Each slice 7 decision of the previous word gives one update. The
  // pre-cursor neighbour of its last decision is bit 0 of the present word,
  // which the locked state predicts as state[1] ^ state[0]. Polarity plus
  // adapts on ones against a threshold at +ref, minus on zeros against -ref.
  // Both runs start from the same taps and are averaged.
  always_ff @(posedge clk312_i or negedge rst_ni) begin
    logic               d_now;
    logic               e_sign;
    logic [2:0]         neighbour;
    logic signed [4:0]  update [3];
    logic signed [4:0]  ref_update;
    logic signed [11:0] ref_next;
    if (!rst_ni) begin
      d_now      = '0;
      e_sign     = '0;
      neighbour  = '0;
      ref_update = '0;
      ref_next   = '0;
      for (int j = 0; j < 3; j++) begin
        update[j] = '0;
      end

      mode_q        <= Idle;
      minus_q       <= 1'b0;
      clocks_q      <= '0;
      ref_q         <= '0;
      taps_result_q <= '0;
      done_q        <= 1'b0;
      for (int j = 0; j < 3; j++) begin
        acc_q[j]      <= '0;
        acc_plus_q[j] <= '0;
      end
    end else begin
      done_q <= 1'b0;
      case (mode_q)
        Idle: begin
          if (clk312_start_i) begin
            minus_q <= 1'b0;
            mode_q  <= Wait;
            for (int j = 0; j < 3; j++) begin
              acc_q[j] <= start_acc[j];
            end
            ref_q <= 12'(REF_START <<< RefExcess);
          end
        end

        Wait: begin
          clocks_q <= '0;
          if (locked_q && locked_prev_q) begin
            mode_q <= Run;
          end
        end

        Run: begin
          if (locked_q && locked_prev_q) begin
            for (int j = 0; j < 3; j++) begin
              update[j] = '0;
            end
            ref_update = '0;

            for (int k = 0; k < 4; k++) begin
              d_now        = predicted_prev_q[8 * k + 7];
              e_sign       = raw_prev_q[8 * k + 7];
              neighbour[0] = (k == 3) ? state_q[1] ^ state_q[0] : predicted_prev_q[8 * k + 8];
              neighbour[1] = predicted_prev_q[8 * k + 6];
              neighbour[2] = predicted_prev_q[8 * k + 5];
              if (d_now == !minus_q) begin
                for (int j = 0; j < 3; j++) begin
                  update[j] = update[j] + ((e_sign == neighbour[j]) ? -5'sd1 : 5'sd1);
                end
                ref_update = ref_update + ((e_sign ^ minus_q) ? 5'sd1 : -5'sd1);
              end
            end
            for (int j = 0; j < 3; j++) begin
              acc_q[j] <= clamp_acc(acc_q[j] + 18'(update[j]));
            end
            ref_next = ref_q + 12'(ref_update);
            ref_q    <= (ref_next < 0) ? 12'sd0 : ((ref_next > 12'sd511) ? 12'sd511 : ref_next);
            clocks_q <= clocks_q + 16'd1;
          end
          if (clocks_q == 16'(RUN_CLOCKS - 1)) begin
            if (!minus_q) begin
              minus_q <= 1'b1;
              mode_q  <= Wait;
              for (int j = 0; j < 3; j++) begin
                acc_plus_q[j] <= acc_q[j];
                acc_q[j]      <= start_acc[j];
              end
              ref_q <= 12'(REF_START <<< RefExcess);
            end else begin
              mode_q <= Average;
            end
          end
        end

        Average: begin
          taps_result_q <= {tap_code(taps_avg[2]), tap_code(taps_avg[1]), tap_code(taps_avg[0])};
          done_q        <= 1'b1;
          mode_q        <= Idle;
        end

        default: mode_q <= Idle;
      endcase
    end
  end

  // error slicer threshold
  assign offset = minus_q ? 8'($signed({2'b0, clk312_trim_i}) + (ref_q >>> RefExcess))
                          : 8'($signed({2'b0, clk312_trim_i}) - (ref_q >>> RefExcess));

  // The lock state is the last seven predicted bits of the previous word.
  assign clk312_locked_o      = locked_q;
  assign clk312_lock_state_o  = state_q;
  assign clk312_active_o      = (mode_q != Idle);
  assign clk312_taps_o        = {tap_code(taps_now[2]), tap_code(taps_now[1]), tap_code(taps_now[0])};
  assign clk312_offset_o      = offset < 0 ? 6'd0 : (offset > 8'sd63 ? 6'd63 : 6'(offset));
  assign clk312_taps_result_o = taps_result_q;
  assign clk312_done_o        = done_q;

endmodule
