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

  always @(posedge ref_ck) if (enable) up = 1;
  always @(posedge fb_ck) if (enable) dn = 1;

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
