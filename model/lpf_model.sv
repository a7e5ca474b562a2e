// Second-order loop filter, integrated exactly between events

`timescale 1ps/1fs

module lpf_model
  import pll_model_pkg::*;
(
  input  logic     ready,
  input  real      i_in,
  input  logic     forced,
  input  real      v_ladder,
  input  real      r_ladder,
  input  int       preset_id,
  input  real      preset_v1,
  input  real      preset_v2,
  output segment_t seg
);

  localparam real HORIZON = 1e-3;

  int   clamps = 0;
  int   preset_seen = 0;
  int   generation = 0;
  bit   hit = 0;
  bit   railed = 0;
  real  rail = 0.0;
  event rail_reached;

  initial begin
    seg.id = 0;
    seg.t0 = 0.0;
    seg.v1 = 0.0;
    seg.v2 = 0.0;
    seg.i = 0.0;
    seg.forced = 0;
    seg.clamped = 0;
    seg.v_force = 0.0;
    seg.r_source = 0.0;
  end

  // Wake when vctrl reaches a supply rail on the present segment, or at the horizon to look
  // again
  task automatic watch_rails();
    real t_low = reach_time(seg, 0.0, HORIZON);
    real t_high = reach_time(seg, vdd, HORIZON);
    real t_rail = -1.0;
    real level = 0.0;
    generation++;
    if (t_low > 0) begin
      t_rail = t_low;
      level = 0.0;
    end
    if (t_high > 0 && (t_rail < 0 || t_high < t_rail)) begin
      t_rail = t_high;
      level = vdd;
    end
    fork
      automatic int  mine = generation;
      automatic bit  found = t_rail > 0;
      automatic real delay = (found ? t_rail : seg.t0 + HORIZON) - now();
      automatic real target = level;
      begin
        if (delay > 0) #(delay / PS);
        if (mine == generation) begin
          hit = found;
          if (found) rail = target;
          -> rail_reached;
        end
      end
    join_none
  endtask

  // Hold the clamp while the pump delivers more current than R passes on to C1
  function automatic bit rail_holds(real level, real v1, real current);
    real drive = current - (level - v1) / r;
    return (level > 0.0) ? drive > 0.0 : drive < 0.0;
  endfunction

  // Start a new segment whenever the drive changes. The ladder drives vctrl through its source
  // resistance and C1 follows through R, so a force never sets C1 itself. A rail clamps vctrl
  // alone, because setting C1 to the rail as well would create charge: C1 keeps its charge and
  // moves toward the rail through R, and the pump current that R does not take flows into the
  // pump's output devices. The clamp cannot release within a segment, since the current through
  // R only falls while C1 approaches the rail.
  always @(ready or i_in or forced or v_ladder or r_ladder or preset_id or rail_reached) begin
    if (ready) begin
      automatic real      t = now();
      automatic segment_t next = seg;
      if (preset_id != preset_seen) begin
        next.v1 = preset_v1;
        next.v2 = preset_v2;
        preset_seen = preset_id;
        railed = 0;
        hit = 0;
      end else begin
        next.v1 = c1_node_at(seg, t);
        next.v2 = vctrl_at(seg, t);
      end
      if (hit) begin
        railed = 1;
        next.v2 = rail;
      end
      if (forced || (railed && !rail_holds(rail, next.v1, i_in))) railed = 0;
      if (railed && !seg.clamped) clamps++;
      hit = 0;
      next.t0 = t;
      next.i = i_in;
      next.forced = forced;
      next.clamped = railed;
      next.v_force = forced ? v_ladder : rail;
      next.r_source = forced ? r_ladder : 0.0;

      // start a forced segment where the ladder puts vctrl at once
      if (forced) next.v2 = vctrl_at(next, t);
      next.id = seg.id + 1;
      seg = next;
      watch_rails();
    end
  end

endmodule
