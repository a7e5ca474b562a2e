// Phase error at each reference edge

`timescale 1ps/1fs

module phase_monitor
  import pll_model_pkg::*;
(
  input  logic ref_ck,
  input  logic fb_ck,
  output int   count,
  output real  t_ref,
  output real  error,
  output logic missing
);

  real t_fb = -1.0;
  bit  fb_used = 1;
  real t_pending;
  bit  pending = 0;
  int  pending_id = 0;

  initial begin
    count = 0;
    t_ref = 0.0;
    error = 0.0;
    missing = 0;
  end

  task automatic emit(real t, real e, logic none);
    t_ref = t;
    error = e;
    missing = none;
    count++;
  endtask

  // Pair each reference edge with the nearer fb_ck edge, if one lies within half a period.
  // An unpaired edge is reported half a period on, once no fb_ck edge can pair with it, because
  // a report at the next reference edge could share its time step with that edge's own pair,
  // and a watcher of count sees only one of the two.
  always @(posedge ref_ck) begin
    automatic real t = now();
    automatic real half = 0.5 / f_ref;
    if (!fb_used && t - t_fb < half) begin
      fb_used = 1;
      emit(t, t_fb - t, 0);
    end else begin
      pending = 1;
      t_pending = t;
      pending_id++;
      fork
        automatic int mine = pending_id;
        begin
          #(half / PS);
          if (pending && mine == pending_id) begin
            pending = 0;
            emit(t_pending, 0.0, 1);
          end
        end
      join_none
    end
  end

  always @(posedge fb_ck) begin
    automatic real t = now();
    t_fb = t;
    fb_used = 0;
    if (pending && t - t_pending < 0.5 / f_ref) begin
      pending = 0;
      fb_used = 1;
      emit(t_pending, t - t_pending, 0);
    end
  end

endmodule
