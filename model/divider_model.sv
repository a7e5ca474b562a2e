// Feedback divider by n_div

`timescale 1ps/1fs

module divider_model
  import pll_model_pkg::*;
(
  input  logic        ready,
  input  trajectory_t traj,
  output logic        fb_ck
);

  logic   fb_raw;
  longint half = -1;
  int     generation = 0;
  bit     fired;
  event   due;

  // Wake at the edge unless the trajectory changes first. A stale timer finds its generation
  // passed and does nothing, because disable fork in Verilator grows slower with every call.
  task automatic arm(real delay);
    generation++;
    fired = 0;
    fork
      automatic int mine = generation;
      begin
        #(delay / PS);
        if (mine == generation) begin
          fired = 1;
          -> due;
        end
      end
    join_none
  endtask

  // Toggle at each half of n_div oscillator cycles; edges are solved on the trajectory and
  // solved again whenever it changes.
  initial begin
    fb_raw = 0;
    wait (ready);
    forever begin
      automatic real target = real'(half + 1) * real'(n_div) / 2.0;
      automatic real t_edge = time_at_phase(traj, target);
      automatic real delay = t_edge - now();
      automatic bit  reached = delay < 0.5e-15;
      if (!reached) begin
        arm(delay);
        @(due or traj.version);
        reached = fired;
        generation++;
      end
      if (reached) begin
        half++;
        fb_raw = (half % 2 == 0);
      end
    end
  end

  // divider delay to the PFD
  initial fb_ck = 0;
  always @(fb_raw) begin
    if (t_fb_delay > 0) begin
      automatic logic level = fb_raw;
      fork
        begin
          #(t_fb_delay / PS);
          fb_ck = level;
        end
      join_none
    end else begin
      fb_ck = fb_raw;
    end
  end

endmodule
