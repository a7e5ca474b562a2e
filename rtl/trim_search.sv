// Pump trim search

module trim_search #(
  parameter int COUNT_WIDTH = 16
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic [COUNT_WIDTH-1:0] kvco,
  input  logic [15:0]            bw_target,
  output logic                   busy,
  output logic [3:0]             code,
  output logic                   miss
);

  localparam int GAIN_WIDTH = COUNT_WIDTH + 6;

  logic signed [GAIN_WIDTH-1:0] kvco_wide;
  logic signed [GAIN_WIDTH-1:0] target_wide;
  logic signed [GAIN_WIDTH-1:0] gain_error;
  logic [GAIN_WIDTH-1:0]        magnitude;
  logic [GAIN_WIDTH-1:0]        best_magnitude;
  logic [GAIN_WIDTH+3:0]        best_tenfold;
  logic [3:0]                   index;

  assign kvco_wide   = GAIN_WIDTH'($signed(kvco));
  assign target_wide = GAIN_WIDTH'($signed({1'b0, bw_target}));
  assign magnitude   = gain_error[GAIN_WIDTH-1] ? GAIN_WIDTH'(-gain_error) : GAIN_WIDTH'(gain_error);

  // Step (8 + code) x Kvco through every code and keep the nearest to the target
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy           <= 1'b0;
      index          <= '0;
      gain_error     <= '0;
      best_magnitude <= '1;
      code           <= '0;
    end else if (start) begin
      busy           <= 1'b1;
      index          <= '0;
      gain_error     <= (kvco_wide <<< 3) - target_wide;
      best_magnitude <= '1;
      code           <= '0;
    end else if (busy) begin
      if (magnitude < best_magnitude) begin
        best_magnitude <= magnitude;
        code           <= index;
      end
      gain_error <= gain_error + kvco_wide;
      index      <= index + 1'b1;
      if (index == 4'd15) begin
        busy <= 1'b0;
      end
    end
  end

  // Flag a kept gain more than 10% off the target
  assign best_tenfold = ({best_magnitude, 3'b000} + {2'b00, best_magnitude, 1'b0});
  assign miss = best_tenfold > (GAIN_WIDTH + 4)'(bw_target);

endmodule
