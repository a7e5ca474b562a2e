# pulsedoubler

pulsedoubler is a 10 GHz clock synthesiser for the forwarded-clock transmitter of a die-to-die
link on IHP SG13G2. A charge-pump loop locks a 5 GHz cross-coupled npn13G2 LC oscillator to a
156.25 MHz reference through a CML divide-by-2 and a TSPC divide-by-16 (N = 32). The oscillator's
common-emitter tail node is resonated at twice its frequency, and that 10 GHz tail signal
injection-locks a second cross-coupled HBT oscillator, which is the doubler. A CML driver carries
the 10 GHz clock off the block into 100 Ω differential, so the output runs at 64 times the
reference.

```
 ref_in ─► refbuf ─ref_ck─► pfd ═up/dn═► cp ─► vctrl ─┬─► vco_bank ══ vco_core ══ vco_buf ─► div2 ─► cml2cmos ─► div16 ─┐
              │logic_ck      ▲                  lpf ──┘              │ tail (2f0)                                      │
              ▼              └──── fb_ck ────────────────────────────┼─────────────────────────────────────────────────┘
       (control logic)                                               ▼
                                                     doubler ══ dbl_bank ─► outdrv ─► out_p / out_n (100 Ω)
 bias ──► reference currents to every block but refbuf
```

The HBT and CML blocks run from vddh = 1.5 V and the CMOS blocks from vdd = 1.2 V. Each block is
one SPICE subcircuit in `blocks/`, built from kit devices only (npn13G2, sg13_lv_nmos and
sg13_lv_pmos, rppd, rsil, cap_cmim and kit standard cells). The coils are a pi model
(`blocks/coil.spice`) with Q = 10 at their own frequency at 27 °C. `blocks/pll_top.spice` wires the
blocks together and is included by the loop decks.

## Results

The loop figures at tt come from `make lock`, that is `signoff sim signoff/pll.toml loop --corner
tt`, and those at slow and fast from the loop bench inside `signoff run signoff/pll.toml` in a
clean clone (the CI run), which gave the same tt figures. The block figures come from
`signoff sim signoff/pll.toml BENCH --corner CORNER` with the bench named. All of them are simulations of the schematic: transistors with estimated wire loads.
Nothing is extracted from layout yet, and no figure comes from a model.

| Figure | Result | Limit or budget | Bench and run |
|---|---|---|---|
| Largest PFD phase error, last ten of 50 cycles after a 100 ps step | 8.1 ps (tt), 1.5 (slow), 7.9 (fast) | 50 ps | loop, settling run |
| The same over the last ten of 20 cycles | 20.4 ps (tt), 33.4 (slow), 11.3 (fast) | | loop, transistor run |
| Output over reference frequency | 63.985 (tt), 63.984 (slow), 63.995 (fast) | 63.96 to 64.04 | loop, transistor run |
| Correction of the right sign after the step | 1 at tt, slow and fast | 1 | loop, transistor run |
| Power from vdd and vddh, locked | 29.4 mW (tt), 24.6 (slow), 36.3 (fast) | 36 mW at tt | loop, transistor run |
| VCO range, band 15 at 0.3 V to band 0 at vdd - 0.3 V | 4.52 to 5.49 GHz (tt), 4.31 to 5.25 (slow), 4.74 to 5.75 (fast) | | vco |
| Kvco over 0.3 V to vdd - 0.3 V, every band | 190 to 246 MHz/V (tt), 174 to 227 (slow), 202 to 263 (fast) | 150 to 300 MHz/V | vco |
| Local Kvco near mid against the trim's chord | 7.6% (tt), 6.5% (slow), 6.7% (fast) | 10% | vco |
| Peak Vce of the VCO pair | 1.14 V (tt), 1.12 (slow), 1.18 (fast) | 1.5 V | vco |
| 10 GHz swing at the VCO tail | 80 to 128 mV (tt), 42 to 79 (slow), 118 to 176 (fast) | | vco |
| Doubler output over VCO frequency, band 8 | 2.0000 at tt, slow and fast | 2 | dbl_lock |
| Doubler free-running error against twice the VCO, band 8 | -14.7 MHz (tt), -51.1 (slow), -1.5 (fast) | 70 MHz | dbl_lock |
| Output swing into 100 Ω differential | 573 mVppd (tt), 390 (slow), 620 (fast) | | outdrv |
| div2 ratio at 5.45 GHz, slow corner at -40 C | 2.000 | 2 | div2 |
| div16 ratio at 3.0 GHz | 16.000 at tt, slow and fast | 16 | div16 |
| Pump up and down current at trim 5 | 239.8 and 238.9 uA (tt) | 234 uA planned | pfd_cp |
| PFD reset pulse | 293 ps (tt), 406 (slow), 215 (fast) | | pfd_cp |
| logic_ck with bias en low | 78.14 MHz at tt, slow and fast | 78.125 MHz | bias_refbuf |

The lock transient below is from the same tt run of the loop bench (schematic). The first two
points of each curve are reference edges before the loop closes.

![Lock transient at tt](doc/lock_transient.png)

Rows of the specification that are not yet met or not yet built are listed, each with its
reason, in `signoff/pending`, which CI prints.

## Running it

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, pytest and
matplotlib, and the `signoff` command, which is the project's sign-off. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

The main job runs the typical lock on transistors, prints its figures and writes
`doc/lock_transient.png`:

```
make lock
```

The tests run the measurement tests and then `signoff run signoff/pll.toml` whole:

```
make test
```

One block bench at one corner runs with `make bench-NAME CORNER=tt` (or `slow`, `fast`), for
example `make bench-vco CORNER=slow`.

## The loop bench

`scripts/loop.py` is the sign-off bench `loop`. At each corner it runs these steps, each a plain
ngspice deck written into the run folder:

1. **Band sweep.** The oscillator with its loads (bias, vco_core, vco_bank, vco_buf, div2,
   cml2cmos, doubler, dbl_bank and outdrv) runs 4 ns on every band at vctrl = vdd/2. The band
   nearest 5.000 GHz is kept, and the doubler bank gets the same code, which is the reset value of
   DBL_OFFSET.
2. **Preset.** Two free-running runs of the whole deck (26 ns each, pfd_en low) give the band's
   Kvco and, by a secant step, the control voltage for 5.000 GHz. vctrl and the filter's C1 node
   are preset there. The same runs time the feedback edges.
3. **Phase step.** The reference source is delayed so that its edge reaches the PFD 100 ps after
   the predicted feedback edge, and pfd_en rises half a reference cycle earlier. The loop therefore
   starts from preset codes and voltages with a 100 ps phase error.
4. **Settling run.** 50 reference cycles with refbuf, bias, pfd, cp and lpf as transistors. The
   oscillator and dividers are a phase integrator fitted to the free-running runs (5.000 GHz at
   the preset, the measured Kvco), and the banks' control-side load is the capacitance an AC run
   of both banks measures. lock_error_ps comes from this run.
5. **Transistor run.** The whole deck on transistors, 20 reference cycles from the same start.
   out_ratio, correction and power_mw come from this run, and lock_error_transistor_ps is printed
   beside them.

The settling run has no 5 or 10 GHz signal, so it runs with a 10 ps maximum step. Every other
run of the bench uses trap with a 2 ps maximum step.

The bench also prints the band, the measured Kvco, the preset (vctrl_preset_v) and how far the
settled control voltage lies from it (preset_error_mv). The measurements are in
`scripts/loopmeas.py`: the phase error is the nearest fb_ck rising edge minus the ref_ck rising
edge at the PFD inputs, so a negative error means fb_ck leads.

This is the specification's two-run form. The whole deck at a 2 ps step needs about 10 s of CPU a
simulated nanosecond at tt, so 50 reference cycles on transistors would take about an hour, over
the 30 minutes that the single-run form allows. A profile of an 8 ns run at tt shows that the two
banks' unit cells take a third of that time and the kit flip-flops of pfd and refbuf another
third.

`benches/loop_behavioural.sp` is the design deck that closed the loop first, on the stand-ins in
`benches/behavioural/`, which have the blocks' ports. It wires them through `blocks/pll_top.spice`,
so any block can be swapped back to its transistors.

## Benches and CPU time

Each bench is a plain ngspice deck in `benches/` run by `signoff sim signoff/pll.toml BENCH
--corner CORNER` (or `make bench-BENCH CORNER=CORNER`), except `loop`, which is the script above.
The times are the CPU seconds of one ngspice thread from the runs quoted in this README. The
loop's are from the CI run, whose `signoff run` took 65 minutes on 8 cores with the corners in
parallel.

| Bench | What it shows | tt | slow | fast |
|---|---|---|---|---|
| loop | the closed loop at the corner, five steps | 3050 | 2902 | 3780 |
| vco | frequency of every band at 0.3 V, vdd/2 and vdd - 0.3 V, Kvco, linearity, peak Vce, start-up | 383 | 535 | 562 |
| dbl_lock | doubler locked by the VCO tail at band 8, and its free-running error | 232 | 239 | 317 |
| outdrv | driver swing and edges into 100 Ω | 20 | 20 | 24 |
| div2 | vco_buf and div2 at 5.45 and 5.7 GHz, and at -40 C at the slow corner | 15 | 34 | 16 |
| div16 | cml2cmos and div16 at 2.5 and 3.0 GHz | 124 | 120 | 124 |
| pfd_cp | up and down current at trim 5, reset pulse, leakage, force levels | 79 | 81 | 95 |
| bias_refbuf | logic_ck with bias en low, bias outputs, refbuf idle with a disturbance | 149 | 129 | 127 |

The architecture's Verification section budgets 25 minutes of CPU for the loop at each corner,
5 for characterisation and 20 for the run. The loop bench misses that budget at every corner, as
the table shows, and with it the 30-minute aim of CI, which runs the three corners in parallel.
The block benches run in CI only where a row reads them (vco, div2 and bias_refbuf, for the
review rows).

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one subcircuit a block, and the top level `pll_top.spice` |
| `benches/` | block benches (plain ngspice decks), and the behavioural stand-ins with the design deck that closed the loop first |
| `scripts/` | the loop bench, its measurements and the lock plot |
| `tests/` | tests of the measurement code; `tests/cases/` holds their inputs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, failure log and plots |
