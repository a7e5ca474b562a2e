// APB register block

module ctrl_regs #(
  parameter logic [15:0] BW_TARGET_RESET = 16'd1704
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [7:0]  pwdata,
  output logic [7:0]  prdata,

  input  logic        locked,
  input  logic        cal_done,
  input  logic        band_fail,
  input  logic        trim_fail,
  input  logic        lock_timeout,
  input  logic        lost_event,
  input  logic        ref_event,
  input  logic        ref_pending,
  input  logic [3:0]  band,
  input  logic [3:0]  cp_trim,
  input  logic [15:0] kvco,
  input  logic [15:0] count,
  input  logic [3:0]  state,

  output logic        enable,
  output logic        restart,
  output logic        auto_relock,
  output logic        manual_band,
  output logic        manual_trim,
  output logic [3:0]  band_manual,
  output logic [3:0]  dbl_offset,
  output logic [3:0]  trim_manual,
  output logic [15:0] bw_target,
  output logic [3:0]  lock_windows,
  output logic [1:0]  lock_tolerance,
  output logic        lost,
  output logic        ref_lost
);

  localparam logic [5:0] ADDR_CTRL         = 6'h00;
  localparam logic [5:0] ADDR_STATUS       = 6'h01;
  localparam logic [5:0] ADDR_BAND         = 6'h02;
  localparam logic [5:0] ADDR_DBL_OFFSET   = 6'h03;
  localparam logic [5:0] ADDR_CP_TRIM      = 6'h04;
  localparam logic [5:0] ADDR_BW_TARGET_LO = 6'h05;
  localparam logic [5:0] ADDR_BW_TARGET_HI = 6'h06;
  localparam logic [5:0] ADDR_KVCO_LO      = 6'h07;
  localparam logic [5:0] ADDR_KVCO_HI      = 6'h08;
  localparam logic [5:0] ADDR_COUNT_LO     = 6'h09;
  localparam logic [5:0] ADDR_COUNT_HI     = 6'h0A;
  localparam logic [5:0] ADDR_LOCK_CFG     = 6'h0B;
  localparam logic [5:0] ADDR_STATE        = 6'h0C;

  logic write;

  assign write = psel && penable && pwrite;

  // Writable registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= 1'b1;
      restart        <= 1'b0;
      auto_relock    <= 1'b1;
      manual_band    <= 1'b0;
      manual_trim    <= 1'b0;
      band_manual    <= 4'd8;
      dbl_offset     <= 4'd0;
      trim_manual    <= 4'd5;
      bw_target      <= BW_TARGET_RESET;
      lock_windows   <= 4'd4;
      lock_tolerance <= 2'd1;
    end else begin
      restart <= 1'b0;
      if (write) begin
        case (paddr)
          ADDR_CTRL: begin
            enable      <= pwdata[0];
            restart     <= pwdata[1];
            auto_relock <= pwdata[2];
            manual_band <= pwdata[3];
            manual_trim <= pwdata[4];
          end
          ADDR_BAND:         band_manual <= pwdata[3:0];
          ADDR_DBL_OFFSET:   dbl_offset  <= pwdata[3:0];
          ADDR_CP_TRIM:      trim_manual <= pwdata[3:0];
          ADDR_BW_TARGET_LO: bw_target[7:0]  <= pwdata;
          ADDR_BW_TARGET_HI: bw_target[15:8] <= pwdata;
          ADDR_LOCK_CFG: begin
            lock_windows   <= pwdata[3:0];
            lock_tolerance <= pwdata[5:4];
          end
          default: begin
          end
        endcase
      end
    end
  end

  // Sticky status bits, where a set wins over a clear
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lost     <= 1'b0;
      ref_lost <= 1'b0;
    end else begin
      if (lost_event) begin
        lost <= 1'b1;
      end else if (write && paddr == ADDR_STATUS && pwdata[1]) begin
        lost <= 1'b0;
      end
      if (ref_event) begin
        ref_lost <= 1'b1;
      end else if (write && paddr == ADDR_STATUS && pwdata[2]) begin
        ref_lost <= 1'b0;
      end
    end
  end

  // Read data
  logic [7:0] bw_target_low, bw_target_high;
  logic [7:0] kvco_low, kvco_high;
  logic [7:0] count_low, count_high;

  assign {bw_target_high, bw_target_low} = bw_target;
  assign {kvco_high, kvco_low}           = kvco;
  assign {count_high, count_low}         = count;

  // Show ref_lost while the synchronised watchdog flag is high, because the sticky bit follows a
  // cycle later and a read straight after the reference returns must already see it.
  always_comb begin
    prdata = 8'h00;
    if (psel && !pwrite) begin
      case (paddr)
        ADDR_CTRL:         prdata = {3'b000, manual_trim, manual_band, auto_relock, 1'b0, enable};
        ADDR_STATUS:       prdata = {1'b0, lock_timeout, trim_fail, band_fail, cal_done, ref_lost || ref_pending, lost, locked};
        ADDR_BAND:         prdata = {4'h0, band};
        ADDR_DBL_OFFSET:   prdata = {4'h0, dbl_offset};
        ADDR_CP_TRIM:      prdata = {4'h0, cp_trim};
        ADDR_BW_TARGET_LO: prdata = bw_target_low;
        ADDR_BW_TARGET_HI: prdata = bw_target_high;
        ADDR_KVCO_LO:      prdata = kvco_low;
        ADDR_KVCO_HI:      prdata = kvco_high;
        ADDR_COUNT_LO:     prdata = count_low;
        ADDR_COUNT_HI:     prdata = count_high;
        ADDR_LOCK_CFG:     prdata = {2'b00, lock_tolerance, lock_windows};
        ADDR_STATE:        prdata = {4'h0, state};
        default:           prdata = 8'h00;
      endcase
    end
  end

endmodule
