// Oscillator phase on the band's tuning curve

`timescale 1ps/1fs

module vco_model
  import pll_model_pkg::*;
(
  input  segment_t    seg,
  input  logic [3:0]  band,
  output trajectory_t traj
);

  initial begin
    traj.version = 0;
    traj.seg = seg;
    traj.band = 0;
    traj.t0 = 0.0;
    traj.phase0 = 0.0;
  end

  // Carry the phase to now on the old trajectory, then take the new segment or band
  always @(seg.id or band) begin
    automatic real         t = now();
    automatic trajectory_t next;
    next.phase0 = phase_at(traj, t);
    next.t0 = t;
    next.seg = seg;
    next.band = int'(band);
    next.version = traj.version + 1;
    traj = next;
  end

endmodule
