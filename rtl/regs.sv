// -----------------------------------------------------------------------------
// regs.sv  register port, control and read map
// -----------------------------------------------------------------------------

module regs #(
  parameter logic [14:0] TAPS_PRESET = 15'h0000
) (
  input  logic         clk312_i,
  input  logic         rst_ni,
  input  logic         clk312_strobe_i,
  input  logic [7:0]   clk78_reg_addr_i,
  input  logic [31:0]  clk78_reg_wdata_i,
  input  logic         clk78_reg_write_i,
  output logic [31:0]  clk78_reg_rdata_o,
  // control
  output logic         clk312_train_o,
  output logic         clk312_scan_o,
  output logic         clk312_idle_o,
  output logic         clk312_prbs31_o,
  output logic         clk312_clear_o,
  output logic [14:0]  clk312_taps_preset_o,
  // status and results
  input  logic [3:0]   clk312_failure_i,
  input  logic [2:0]   clk312_step_i,
  input  logic         clk312_busy_i,
  input  logic         clk312_trained_i,
  input  logic         clk312_framed_i,
  input  logic         clk312_scan_busy_i,
  input  logic [1:0]   clk312_rounds_i,
  input  logic         en_data_i,
  input  logic         en_clk_i,
  input  logic [5:0]   clk312_code_i,
  input  logic [7:0]   clk312_turns_i,
  input  logic [6:0]   clk312_rotation_i,
  input  logic [14:0]  clk312_taps_shared_i,
  input  logic [14:0]  clk312_taps_error_i,
  input  logic [47:0]  clk312_offsets_i,
  input  logic [31:0]  clk312_errors_i,
  input  logic [31:0]  clk312_errored_words_i,
  input  logic [47:0]  clk312_bits_i,
  input  logic [9:0]   clk312_wake_last_i,
  input  logic         clk312_waking_i,
  input  logic [31:0]  clk312_clocks_i,
  input  logic [31:0]  clk312_centre_map_i,
  input  logic [255:0] clk312_margin_map_i
);

  // ---------------------------------------------------------------------------
  // Map
  // ---------------------------------------------------------------------------

  localparam logic [7:0] AddrControl      = 8'h00;
  localparam logic [7:0] AddrPreset       = 8'h01;
  localparam logic [7:0] AddrStatus       = 8'h02;
  localparam logic [7:0] AddrCodes        = 8'h03;
  localparam logic [7:0] AddrTaps         = 8'h04;
  localparam logic [7:0] AddrOffsetsLow   = 8'h05;
  localparam logic [7:0] AddrOffsetsHigh  = 8'h06;
  localparam logic [7:0] AddrErrors       = 8'h07;
  localparam logic [7:0] AddrErroredWords = 8'h08;
  localparam logic [7:0] AddrBitsLow      = 8'h09;
  localparam logic [7:0] AddrBitsHigh     = 8'h0A;
  localparam logic [7:0] AddrWake         = 8'h0B;
  localparam logic [7:0] AddrClocks       = 8'h0C;
  localparam logic [7:0] AddrCentreMap    = 8'h0D;
  localparam logic [7:0] AddrMarginMap    = 8'h10;

  logic        train_q;
  logic        scan_q;
  logic        clear_q;
  logic        idle_q;
  logic        prbs31_q;
  logic [14:0] preset_q;
  logic [31:0] rdata_q;
  logic [31:0] read_value;
  logic        write;

  // The port's inputs are launched by clk78's rising edge and taken on the
  // strobe edge two clk312 cycles later, which also launches rdata.
  assign write = clk312_strobe_i && clk78_reg_write_i;

  // control writes
  // Training starts on the first strobe after reset as well as on request.
  always_ff @(posedge clk312_i or negedge rst_ni) begin
    if (!rst_ni) begin
      train_q  <= 1'b1;
      scan_q   <= 1'b0;
      clear_q  <= 1'b0;
      idle_q   <= 1'b0;
      prbs31_q <= 1'b0;
      preset_q <= TAPS_PRESET;
    end else if (clk312_strobe_i) begin
      train_q <= write && clk78_reg_addr_i == AddrControl && clk78_reg_wdata_i[0];
      scan_q  <= write && clk78_reg_addr_i == AddrControl && clk78_reg_wdata_i[1];
      clear_q <= write && clk78_reg_addr_i == AddrControl && clk78_reg_wdata_i[4];
      if (write && clk78_reg_addr_i == AddrControl) begin
        idle_q   <= clk78_reg_wdata_i[2];
        prbs31_q <= clk78_reg_wdata_i[3];
      end
      if (write && clk78_reg_addr_i == AddrPreset) begin
        preset_q <= clk78_reg_wdata_i[14:0];
      end
    end else begin
      train_q <= 1'b0;
      scan_q  <= 1'b0;
      clear_q <= 1'b0;
    end
  end

  // read map
  always_comb begin
    read_value = '0;
    case (clk78_reg_addr_i)
      AddrControl:      read_value = {28'd0, prbs31_q, idle_q, 2'd0};
      AddrPreset:       read_value = {17'd0, preset_q};
      AddrStatus:       read_value = {17'd0, en_clk_i, en_data_i, clk312_rounds_i, clk312_scan_busy_i,
                                      clk312_framed_i, clk312_trained_i, clk312_busy_i,
                                      clk312_step_i, clk312_failure_i};
      AddrCodes:        read_value = {9'd0, clk312_rotation_i, clk312_turns_i, 2'd0, clk312_code_i};
      AddrTaps:         read_value = {1'b0, clk312_taps_error_i, 1'b0, clk312_taps_shared_i};
      AddrOffsetsLow:   read_value = {2'd0, clk312_offsets_i[23:18], 2'd0, clk312_offsets_i[17:12],
                                      2'd0, clk312_offsets_i[11:6], 2'd0, clk312_offsets_i[5:0]};
      AddrOffsetsHigh:  read_value = {2'd0, clk312_offsets_i[47:42], 2'd0, clk312_offsets_i[41:36],
                                      2'd0, clk312_offsets_i[35:30], 2'd0, clk312_offsets_i[29:24]};
      AddrErrors:       read_value = clk312_errors_i;
      AddrErroredWords: read_value = clk312_errored_words_i;
      AddrBitsLow:      read_value = clk312_bits_i[31:0];
      AddrBitsHigh:     read_value = {16'd0, clk312_bits_i[47:32]};
      AddrWake:         read_value = {21'd0, clk312_waking_i, clk312_wake_last_i};
      AddrClocks:       read_value = clk312_clocks_i;
      AddrCentreMap:    read_value = clk312_centre_map_i;
      default: begin
        if (clk78_reg_addr_i[7:3] == AddrMarginMap[7:3]) begin
          read_value = clk312_margin_map_i[32 * clk78_reg_addr_i[2:0] +: 32];
        end
      end
    endcase
  end

  always_ff @(posedge clk312_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_q <= '0;
    end else if (clk312_strobe_i) begin
      rdata_q <= read_value;
    end
  end

  assign clk78_reg_rdata_o    = rdata_q;
  assign clk312_train_o       = train_q;
  assign clk312_scan_o        = scan_q;
  assign clk312_idle_o        = idle_q;
  assign clk312_prbs31_o      = prbs31_q;
  assign clk312_clear_o       = clear_q;
  assign clk312_taps_preset_o = preset_q;

endmodule
