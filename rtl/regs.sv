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
  logic [7:0]  address_q;
  logic [31:0] wdata_q;
  logic        write_q;
  logic        taken_q;

  localparam int unsigned Words  = 22;
  localparam int unsigned Groups = 3;

  logic [31:0] sources   [Words];
  logic [7:0]  addresses [Words];
  logic [31:0] group_q   [Groups];
  logic        write;

  // port
  // The port's inputs are launched by clk78's rising edge and taken on the
  // strobe edge two clk312 cycles later, which also launches rdata. A read
  // returns its word on the strobe edge of the next word clock, because clk78
  // leaves the port late and the address arrives with little of a clk312
  // cycle left before the strobe edge.
  always_ff @(posedge clk312_i or negedge rst_ni) begin
    if (!rst_ni) begin
      address_q <= '0;
      wdata_q   <= '0;
      write_q   <= 1'b0;
      taken_q   <= 1'b0;
    end else begin
      taken_q <= clk312_strobe_i;
      if (clk312_strobe_i) begin
        address_q <= clk78_reg_addr_i;
        wdata_q   <= clk78_reg_wdata_i;
        write_q   <= clk78_reg_write_i;
      end
    end
  end

  assign write = taken_q && write_q;

  // control writes
  // Training starts on the first word clock after reset as well as on request.
  always_ff @(posedge clk312_i or negedge rst_ni) begin
    if (!rst_ni) begin
      train_q  <= 1'b1;
      scan_q   <= 1'b0;
      clear_q  <= 1'b0;
      idle_q   <= 1'b0;
      prbs31_q <= 1'b0;
      preset_q <= TAPS_PRESET;
    end else if (taken_q) begin
      train_q <= write && address_q == AddrControl && wdata_q[0];
      scan_q  <= write && address_q == AddrControl && wdata_q[1];
      clear_q <= write && address_q == AddrControl && wdata_q[4];
      if (write && address_q == AddrControl) begin
        idle_q   <= wdata_q[2];
        prbs31_q <= wdata_q[3];
      end
      if (write && address_q == AddrPreset) begin
        preset_q <= wdata_q[14:0];
      end
    end else begin
      train_q <= 1'b0;
      scan_q  <= 1'b0;
      clear_q <= 1'b0;
    end
  end

  // read map
  // The address is decoded to one select a word, each bit is an OR of its
  // selected sources in three groups, and the groups are ORed on the strobe
  // edge.
  always_comb begin
    for (int word = 0; word < Words; word++) begin
      sources[word]   = '0;
      addresses[word] = '0;
    end
    addresses[0]  = AddrControl;
    sources[0]    = {28'd0, prbs31_q, idle_q, 2'd0};
    addresses[1]  = AddrPreset;
    sources[1]    = {17'd0, preset_q};
    addresses[2]  = AddrStatus;
    sources[2]    = {17'd0, en_clk_i, en_data_i, clk312_rounds_i, clk312_scan_busy_i, clk312_framed_i,
                     clk312_trained_i, clk312_busy_i, clk312_step_i, clk312_failure_i};
    addresses[3]  = AddrCodes;
    sources[3]    = {9'd0, clk312_rotation_i, clk312_turns_i, 2'd0, clk312_code_i};
    addresses[4]  = AddrTaps;
    sources[4]    = {1'b0, clk312_taps_error_i, 1'b0, clk312_taps_shared_i};
    addresses[5]  = AddrOffsetsLow;
    sources[5]    = {2'd0, clk312_offsets_i[23:18], 2'd0, clk312_offsets_i[17:12],
                     2'd0, clk312_offsets_i[11:6], 2'd0, clk312_offsets_i[5:0]};
    addresses[6]  = AddrOffsetsHigh;
    sources[6]    = {2'd0, clk312_offsets_i[47:42], 2'd0, clk312_offsets_i[41:36],
                     2'd0, clk312_offsets_i[35:30], 2'd0, clk312_offsets_i[29:24]};
    addresses[7]  = AddrErrors;
    sources[7]    = clk312_errors_i;
    addresses[8]  = AddrErroredWords;
    sources[8]    = clk312_errored_words_i;
    addresses[9]  = AddrBitsLow;
    sources[9]    = clk312_bits_i[31:0];
    addresses[10] = AddrBitsHigh;
    sources[10]   = {16'd0, clk312_bits_i[47:32]};
    addresses[11] = AddrWake;
    sources[11]   = {21'd0, clk312_waking_i, clk312_wake_last_i};
    addresses[12] = AddrClocks;
    sources[12]   = clk312_clocks_i;
    addresses[13] = AddrCentreMap;
    sources[13]   = clk312_centre_map_i;
    for (int level = 0; level < 8; level++) begin
      addresses[14 + level] = AddrMarginMap + 8'(level);
      sources[14 + level]   = clk312_margin_map_i[32 * level +: 32];
    end
  end

  always_ff @(posedge clk312_i or negedge rst_ni) begin
    logic [31:0] value [Groups];
    if (!rst_ni) begin
      for (int group = 0; group < Groups; group++) begin
        value[group]   = '0;
        group_q[group] <= '0;
      end
      rdata_q <= '0;
    end else begin
      for (int group = 0; group < Groups; group++) begin
        value[group] = '0;
      end
      for (int word = 0; word < Words; word++) begin
        value[word * Groups / Words] = value[word * Groups / Words] |
                                       ({32{address_q == addresses[word]}} & sources[word]);
      end
      for (int group = 0; group < Groups; group++) begin
        group_q[group] <= value[group];
      end
      if (clk312_strobe_i) begin
        rdata_q <= group_q[0] | group_q[1] | group_q[2];
      end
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
