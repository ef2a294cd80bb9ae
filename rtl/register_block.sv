// Control and status registers on the reference clock.
module register_block (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    // Bits 15 to 12 are reserved in every register, so writes ignore them.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        reg_write,
    output logic [15:0] reg_rdata,

    // CONTROL
    output logic        enable,
    output logic        restart,         // one cycle
    output logic        band_override,
    output logic        dac_override,
    output logic        hold_tracking,

    // RATIO
    output logic [5:0]  ratio_n,
    output logic [1:0]  post_div,
    output logic [1:0]  pulse_width,
    output logic        ratio_n_changed, // one cycle
    output logic        post_div_changed,

    // OVERRIDES AND TRACKING
    output logic [3:0]  override_band,
    output logic [9:0]  override_code,
    output logic [2:0]  gain_shift,
    output logic [7:0]  lock_threshold,

    // STATUS
    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        lost_set,
    input  logic        fault,
    input  logic [1:0]  fail_cause,
    input  logic [3:0]  band,
    input  logic [9:0]  dac_code,
    input  logic [8:0]  count
);

  localparam logic [3:0] CONTROL = 4'd0;
  localparam logic [3:0] RATIO = 4'd1;
  localparam logic [3:0] BAND_OVERRIDE = 4'd2;
  localparam logic [3:0] DAC_OVERRIDE = 4'd3;
  localparam logic [3:0] TRACK = 4'd4;
  localparam logic [3:0] STATUS = 4'd5;
  localparam logic [3:0] BAND = 4'd6;
  localparam logic [3:0] DAC = 4'd7;
  localparam logic [3:0] COUNT = 4'd8;

  logic       lost;
  logic [5:0] n_written;
  logic [1:0] post_written;

  // RATIO FIELDS
  // N outside 16 to 32 is clamped, and post-divider code 11 is stored as divide by 4.
  assign n_written = (reg_wdata[5:0] < 6'd16) ? 6'd16 : (reg_wdata[5:0] > 6'd32) ? 6'd32 : reg_wdata[5:0];
  assign post_written = (reg_wdata[7:6] == 2'b11) ? 2'b10 : reg_wdata[7:6];

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable           <= 1'b0;
      restart          <= 1'b0;
      band_override    <= 1'b0;
      dac_override     <= 1'b0;
      hold_tracking    <= 1'b0;
      ratio_n          <= 6'd32;
      post_div         <= 2'b00;
      pulse_width      <= 2'b11;
      ratio_n_changed  <= 1'b0;
      post_div_changed <= 1'b0;
      override_band    <= '0;
      override_code    <= 10'd512;
      gain_shift       <= '0;
      lock_threshold   <= 8'd32;
      lost             <= 1'b0;
    end else begin
      restart          <= 1'b0;
      ratio_n_changed  <= 1'b0;
      post_div_changed <= 1'b0;

      if (reg_write) begin
        case (reg_addr)
          CONTROL: begin
            enable        <= reg_wdata[0];
            restart       <= reg_wdata[1];
            band_override <= reg_wdata[2];
            dac_override  <= reg_wdata[3];
            hold_tracking <= reg_wdata[4];
          end
          RATIO: begin
            ratio_n          <= n_written;
            post_div         <= post_written;
            pulse_width      <= reg_wdata[9:8];
            ratio_n_changed  <= (n_written != ratio_n);
            post_div_changed <= (post_written != post_div);
          end
          BAND_OVERRIDE: override_band <= reg_wdata[3:0];
          DAC_OVERRIDE:  override_code <= reg_wdata[9:0];
          TRACK: begin
            gain_shift     <= reg_wdata[2:0];
            lock_threshold <= reg_wdata[11:4];
          end
          default: ;
        endcase
      end

      // A new loss in the same cycle wins over the clear.
      if (lost_set)
        lost <= 1'b1;
      else if (reg_write && reg_addr == STATUS && reg_wdata[5])
        lost <= 1'b0;
    end
  end

  // READS
  always_comb begin
    case (reg_addr)
      CONTROL:       reg_rdata = {11'd0, hold_tracking, dac_override, band_override, 1'b0, enable};
      RATIO:         reg_rdata = {6'd0, pulse_width, post_div, ratio_n};
      BAND_OVERRIDE: reg_rdata = {12'd0, override_band};
      DAC_OVERRIDE:  reg_rdata = {6'd0, override_code};
      TRACK:         reg_rdata = {4'd0, lock_threshold, 1'b0, gain_shift};
      STATUS:        reg_rdata = {6'd0, fail_cause, 1'b0, fault, lost, locked, state};
      BAND:          reg_rdata = {12'd0, band};
      DAC:           reg_rdata = {6'd0, dac_code};
      COUNT:         reg_rdata = {7'd0, count};
      default:       reg_rdata = '0;
    endcase
  end

endmodule
