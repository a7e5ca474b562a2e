// Injection-locked doubler

`timescale 1ps/1fs

module doubler_model
  import pll_model_pkg::*;
(
  input  trajectory_t traj,
  input  logic [3:0]  dbl_band,
  output real         f_out,
  output logic        locked
);

  // The doubler's bank mirrors the VCO's, so its free-running frequency is taken as twice the
  // VCO's on the doubler code at the same vctrl.
  always @(traj.version or dbl_band) begin
    automatic real v = vctrl_at(traj.seg, now());
    automatic real f_free = 2.0 * freq(int'(dbl_band), v);
    f_out = 2.0 * freq(traj.band, v);
    locked = (f_out - f_free <= dbl_lock) && (f_free - f_out <= dbl_lock);
  end

endmodule
