// Reference clock and logic clock

`timescale 1ps/1fs

module reference_model
  import pll_model_pkg::*;
(
  input  logic run,
  input  logic stop,
  input  real  f_ref_now,
  input  real  offset,
  input  real  pm_amp,
  input  real  pm_freq,
  input  real  pm_t0,
  input  real  jitter,
  input  real  rise_delay,
  input  real  fall_delay,
  output logic ref_ck,
  output logic logic_ck,
  output real  t_nominal,
  output real  t_shift
);

  real t_nom;

  task automatic wait_until(real t);
    real present = now();
    if (t > present) #((t - present) / PS);
  endtask

  initial begin
    ref_ck = 0;
    logic_ck = 0;
    t_nominal = 0.0;
    t_shift = 0.0;
    wait (run);
    t_nom = now();
    forever begin
      real period, t_edge, t_logic;

      // hold while stopped, then restart one period on
      if (stop) begin
        wait (!stop);
        t_nom = now();
      end

      // place the next edge
      period = 1.0 / f_ref_now;
      t_nom += period;
      t_shift = offset + pm_amp * $sin(2.0 * 3.14159265358979 * pm_freq * (t_nom - pm_t0));
      if (jitter > 0) t_shift += jitter * (2.0 * uniform() - 1.0);
      t_edge = t_nom + t_shift;
      t_logic = t_edge + (logic_ck ? fall_delay : rise_delay);

      // toggle logic_ck on each rising edge, offset for the duty-cycle cases
      if (t_logic < t_edge) begin
        wait_until(t_logic);
        logic_ck = !logic_ck;
        wait_until(t_edge);
        t_nominal = t_nom;
        ref_ck = 1;
      end else begin
        wait_until(t_edge);
        t_nominal = t_nom;
        ref_ck = 1;
        wait_until(t_logic);
        logic_ck = !logic_ck;
      end
      wait_until(t_edge + 0.5 * period);
      ref_ck = 0;
    end
  end

endmodule
