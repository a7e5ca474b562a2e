// Charge pump with trim and force ladder

`timescale 1ps/1fs

module cp_model
  import pll_model_pkg::*;
(
  input  logic       ready,
  input  logic       up,
  input  logic       dn,
  input  logic [3:0] trim,
  input  logic [1:0] frc,
  output real        i_out,
  output logic       forced,
  output real        v_ladder,
  output real        r_ladder
);

  initial begin
    i_out = 0.0;
    forced = 0;
    v_ladder = 0.0;
    r_ladder = 0.0;
  end

  always @(ready or up or dn or trim or frc) begin
    if (ready) begin
      if (up && dn) i_out = icp_up[trim] - icp_dn[trim];
      else if (up) i_out = icp_up[trim];
      else if (dn) i_out = -icp_dn[trim];
      else i_out = leak;
      forced = frc != 2'd0;
      v_ladder = v_force[frc];
      r_ladder = r_force[frc];
    end
  end

endmodule
