// Tri-state phase-frequency detector

`timescale 1ps/1fs

module pfd_model
  import pll_model_pkg::*;
(
  input  logic ref_ck,
  input  logic fb_ck,
  input  logic enable,
  input  logic [3:0] trim,
  output logic up,
  output logic dn
);

  initial begin
    up = 0;
    dn = 0;
  end

  // Set each output, the later one by the detector's skew, so that the phase monitor's
  // undelayed edges settle t_static apart
  always @(posedge ref_ck) begin
    automatic real skew = detector_skew(trim);
    if (enable && skew > 0) begin
      fork
        begin
          #(skew / PS);
          if (enable) up = 1;
        end
      join_none
    end else if (enable) begin
      up = 1;
    end
  end

  always @(posedge fb_ck) begin
    automatic real skew = detector_skew(trim);
    if (enable && skew < 0) begin
      fork
        begin
          #(-skew / PS);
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
