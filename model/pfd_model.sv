// Tri-state phase-frequency detector

`timescale 1ps/1fs

module pfd_model
  import pll_model_pkg::*;
(
  input  logic ref_ck,
  input  logic fb_ck,
  input  logic enable,
  output logic up,
  output logic dn
);

  initial begin
    up = 0;
    dn = 0;
  end

  // set each output, the later one by the measured skew of the transistor detector
  always @(posedge ref_ck) begin
    if (enable && t_pfd_skew < 0) begin
      fork
        begin
          #(-t_pfd_skew / PS);
          if (enable) up = 1;
        end
      join_none
    end else if (enable) begin
      up = 1;
    end
  end

  always @(posedge fb_ck) begin
    if (enable && t_pfd_skew > 0) begin
      fork
        begin
          #(t_pfd_skew / PS);
          if (enable) dn = 1;
        end
      join_none
    end else if (enable) begin
      dn = 1;
    end
  end

  // hold reset while disabled
  always @(negedge enable) begin
    up = 0;
    dn = 0;
  end

  // clear both after the reset pulse
  always begin
    wait (up && dn);
    if (t_reset > 0) #(t_reset / PS);
    up = 0;
    dn = 0;
  end

endmodule
