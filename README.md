# pulsedoubler

pulsedoubler is a 10 GHz clock synthesiser for the forwarded-clock transmitter of a die-to-die
link on IHP SG13G2. A charge-pump loop locks a 5 GHz cross-coupled npn13G2 LC oscillator to a
156.25 MHz reference through a CML divide-by-2 and a TSPC divide-by-16 (N = 32). The oscillator's
common-emitter tail node is resonated at twice its frequency, and that 10 GHz tail signal
injection-locks a second cross-coupled HBT oscillator, which is the doubler. A CML driver carries
the 10 GHz clock off the block into 100 Ω differential, so the output runs at 64 times the
reference. Control logic at 78.125 MHz searches the band, trims the pump to the measured Kvco,
detects lock and holds the registers.

```
 ref_in ─► refbuf ─ref_ck─► pfd ═up/dn═► cp ─► vctrl ─┬─► vco_bank ══ vco_core ══ vco_buf ─► div2 ─► cml2cmos ─► div16 ─┐
              │logic_ck      ▲            ▲   lpf ────┘              │ tail (2f0)                                      │
              ▼              └──── fb_ck ─┼──────────────────────────┼─────────────────────────────────────────────────┘
           pll_ctrl ◄── fb_ck             │trim, force               ▼
   APB ◄──► (band, dbl_band, trim, force, en, lock)           doubler ══ dbl_bank ─► outdrv ─► out_p / out_n (100 Ω)
 bias ──► reference currents to every block but refbuf
```

The HBT and CML blocks run from vddh = 1.5 V and the CMOS blocks from vdd = 1.2 V. Each block is
one SPICE subcircuit in `blocks/`, built from kit devices only (npn13G2, sg13_lv_nmos and
sg13_lv_pmos, rppd, rsil, cap_cmim and kit standard cells). The coils are a pi model
(`blocks/coil.spice`) with Q = 10 at their own frequency at 27 °C. `blocks/pll_top.spice` wires the
blocks together and is included by the loop decks. The control logic `pll_ctrl` is synthesisable
SystemVerilog in `rtl/`, and the real-number model of the loop, with that logic inside it, is in
`model/`.

## Calibration

After reset the logic turns the bias on, forces vctrl to mid-supply and runs its calibration on
its own. Every count is taken from a free-running Gray counter clocked by fb_ck and sampled in the
logic_ck domain, so a count error in one window is made up in the next.

| Step | What happens | logic_ck cycles |
|---|---|---|
| start | bias_en, force mid, band 8, trim 5 | 256 |
| band search | successive approximation from the MSB, 32 to settle and 512 to count, target 1024 fb_ck edges | 2,176 |
| band check | band + 1 is counted too and the nearer band is kept | 544 |
| trim | force low, then high, each 64 to settle and 4096 to count; the trim whose (8 + trim) × Kvco count is nearest BW_TARGET is kept, clamped to 0 to 15 | 8,320 |
| close | force mid for 64 cycles, then force off and the PFD enabled | 192 |
| lock detect | four windows of 256 cycles whose running count error stays within ±1 | 1,024 |

Calibration stops with band_fail when the kept band misses the target by more than 8 counts, and
with lock_timeout when lock detect has not passed within 32 windows. Both leave the loop open with
irq high until software restarts it. A clamped trim whose gain misses BW_TARGET by more than 10%
sets trim_fail and irq, and the loop still closes with it. In lock, a running error past ±2
counts drops lock, sets lost and irq, and restarts calibration when auto_relock is set. A watchdog
in the fb_ck domain drops lock and sets ref_lost within 16 fb_ck cycles of the reference stopping,
without any logic_ck edge.

| Addr | Register | Fields | Reset |
|---|---|---|---|
| 0x00 | CTRL | [0] enable, [1] restart (self-clearing), [2] auto_relock, [3] manual_band, [4] manual_trim | 0x05 |
| 0x01 | STATUS | [0] locked, [1] lost (write 1 to clear), [2] ref_lost (write 1 to clear), [3] cal_done, [4] band_fail, [5] trim_fail, [6] lock_timeout | 0x00 |
| 0x02 | BAND | band in use, written value used with manual_band | 8 |
| 0x03 | DBL_OFFSET | signed doubler band offset, dbl_band = band + offset saturated to 0 to 15 | 0 |
| 0x04 | CP_TRIM | trim in use, written value used with manual_trim | 5 |
| 0x05, 0x06 | BW_TARGET | low and high byte of the trim target | 1704 |
| 0x07, 0x08 | KVCO | last Kvco count difference | 0 |
| 0x09, 0x0A | COUNT | last window count | 0 |
| 0x0B | LOCK_CFG | [3:0] lock windows, [5:4] tolerance | 0x14 |
| 0x0C | STATE | [3:0] sequencer state, read only | 0 |

The STATE register is an addition to the architecture's register table, because STATUS has no
room for the state field. Its codes are 0 idle, 1 start, 2 search, 3 check, 4 trim low, 5 trim
high, 6 close force, 7 close, 8 lock detect, 9 locked, 10 hold (lost without auto_relock) and
11 fail.

## The model

The model is SystemVerilog under Verilator. The reference, PFD, pump, filter, oscillator,
divider and doubler are real-number modules (`model/*.sv`), stepped at PFD edges. Between events
the pump current is constant, so the filter's state follows its closed-form solution, and the
feedback edge is placed where the oscillator's phase on its band's tuning curve reaches the next
multiple of 32 cycles. `pll_ctrl` runs inside it unchanged. `scripts/pllmodel.py` builds and runs
it.

Its parameters come from the blocks bench at each corner, which writes them into
`params.txt` in its run folder: the tuning table of all 16 bands at the three force levels, the
pump's up and down current at every trim, its leakage, R, C1 and C2 (with the banks' load and
wires), and the PFD reset pulse. Lock time is taken from reset, and the
bandwidth and peaking from sinusoidal reference phase modulation between 0.3 and 30 MHz after a
cold start.

## Results

Every figure below comes from the CI run of this version: `.ci/run` in a clean clone with an
empty HOME, which ran `signoff run signoff/pll.toml` whole and ended SIGNOFF OPEN. The last column
names the bench, the run inside it, and whether the figure comes from the model or from the
schematic (transistors with estimated wire loads). Nothing is extracted from layout yet.

| Figure | tt, slow, fast | Limit | Bench, run, source |
|---|---|---|---|
| Lock time from reset, with band search and trim | 160.4 (tt), 160.4 (slow), 160.4 (fast) us | 200 us | blocks, model |
| Closed-loop -3 dB bandwidth after trim | 3.757 (tt), 3.763 (slow), 3.776 (fast) MHz | 3 to 5 MHz | blocks, model |
| Closed-loop peaking | 0.45 (tt), 0.38 (slow), 0.56 (fast) dB | 1.5 dB | blocks, model |
| Band and trim picked by the logic | 6 and 4 (tt), 3 and 5 (slow), 11 and 1 (fast) | | blocks, model |
| Kvco at the lock point | 212 (tt), 206 (slow), 263 (fast) MHz/V | | blocks, schematic |
| Pump current at trim 5 | 236 (tt), 198 (slow), 281 (fast) uA | | blocks, schematic |
| C2 with the banks' load and wires | 1.45 (tt), 1.55 (slow), 1.79 (fast) pF | | blocks, schematic |
| PFD reset pulse | 262 (tt), 366 (slow), 189 (fast) ps | | blocks, schematic |
| Largest PFD phase error, last ten of 50 cycles after a 100 ps step | 6.2 (tt), 0.3 (slow), 6.6 (fast) ps | 50 ps | loop, settling run, schematic |
| Output over reference frequency, ten cycles from a 30 ps step | 64.0354 (tt), 64.0365 (slow), 64.0253 (fast) | 63.96 to 64.04 | loop, whole-deck run, schematic |
| Correction of the right sign after the step | 1 (tt), 1 (slow), 1 (fast) | 1 | loop, whole-deck run, schematic |
| Power from vdd and vddh, locked | 29.4 (tt), 24.6 (slow), 36.3 (fast) mW | 36 mW at tt | loop, whole-deck run, schematic |
| Model against the settling run | 23.9 (tt), 9.0 (slow), 21.1 (fast) % | 20% | loop, model and schematic |
| Model against the whole-deck run (printed only) | 39.7 (tt), 30.6 (slow), 56.9 (fast) % | | loop, model and schematic |
| Logic bench failures, cases, unknown outputs after reset | 0, 26, 0 | 0, at least 8, 0 | logic, RTL in the model, and Icarus |
| Kvco over 0.3 V to vdd - 0.3 V, every band | 190 to 246 (tt), 174 to 227 (slow), 202 to 263 (fast) MHz/V | 150 to 300 MHz/V | vco, schematic |
| Local Kvco near mid against the trim's chord | 7.6 (tt), 6.5 (slow), 6.7 (fast) % | 10% | vco, schematic |
| Peak Vce of the VCO pair | 1.14 (tt), 1.12 (slow), 1.18 (fast) V | 1.5 V | vco, schematic |
| logic_ck with bias en low | 78.14 (tt), 78.15 (slow), 78.15 (fast) MHz | 78.0 to 78.25 MHz | bias_refbuf, schematic |
| div2 ratio at 5.45 GHz | 2.0001 (tt), 2.0001 (slow), 2.0001 (fast), and 2.0001 at slow and -40 C | 1.999 to 2.001 | div2, schematic |

model_error_pct misses its 20% at tt and fast. The model settles near +1 ps where the settling run
levels off at -5 to -6 ps, and that static offset alone is worth about 20% in the cycles that
count. The row is listed in `signoff/pending`, and the design failures log has its three
attempts. out_ratio lies close to its upper limit at every corner, because the tank lifts vctrl by
4 to 8 mV at start-up and the loop is still pulling the 30 ps step in during the ten cycles.

These block benches were run by hand with `signoff sim` before this version, on the same
circuits, and do not run in CI because no row reads them:

| Figure | Result | Bench |
|---|---|---|
| Doubler output over VCO frequency, band 8 | 2.0000 at tt, slow and fast | dbl_lock, schematic |
| Doubler free-running error against twice the VCO, band 8 | -14.7 MHz (tt), -51.1 (slow), -1.5 (fast) | dbl_lock, schematic |
| Output swing into 100 Ω differential | 573 mVppd (tt), 390 (slow), 620 (fast) | outdrv, schematic |
| div16 ratio at 3.0 GHz | 16.000 at tt, slow and fast | div16, schematic |
| PFD reset pulse from the down pulse alone | 293 ps (tt), 406 (slow), 215 (fast) | pfd_cp, schematic |

The lock transient below is from the tt loop bench of the same CI run (schematic): the settling
run after the 100 ps step, and the whole-deck run after the 30 ps step.

![Lock transient at tt](doc/lock_transient.png)

Rows of the specification that are not yet met or not yet built are listed, each with its
reason, in `signoff/pending`, which CI prints.

## Running it

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Verilator 5 and Icarus Verilog,
Python 3 with numpy, pytest and matplotlib, and the `signoff` command, which is the project's
sign-off. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

The main job runs the typical lock on transistors, prints its figures and writes
`doc/lock_transient.png`:

```
make lock
```

The tests run the measurement and model tests and then `signoff run signoff/pll.toml` whole:

```
make test
```

One bench at one corner runs with `make bench-NAME CORNER=tt` (or `slow`, `fast`), for example
`make bench-blocks CORNER=slow`. The logic bench runs on its own with
`python3 scripts/logic_bench.py FOLDER`.

## The blocks bench

`scripts/blocks.py` is the sign-off bench `blocks`. At each corner it characterises the blocks on
transistors and runs the model:

1. **Pump.** Up and down current at every trim code with vctrl at mid-supply, the idle
   leakage, and the three force levels with the filter attached, all by operating point with
   the current from the bias block.
2. **Band table.** The oscillator with its loads (bias, vco_core, vco_bank, vco_buf, div2,
   cml2cmos, doubler, dbl_bank and outdrv) at every band and force level, each a 1.2 ns
   transient from its own operating point. A stepped transient is too short, because the
   varactor gates settle through about 20 kΩ.
3. **Filter and load.** R, C1 and C2 from an AC fit of lpf, and the banks' and idle pump's load
   on vctrl at the band the loop will use.
4. **Reset pulse.** refbuf, pfd and cp with the reference and a feedback clock in phase give
   the time that both pump currents are on.
5. **Model.** The parameter file, a cold start with the logic from reset, and the jitter
   transfer. A closed-form loop transfer is printed beside the model's figures, and a test
   compares the two.

## The loop bench

`scripts/loop.py` is the sign-off bench `loop`. It starts with the blocks bench's
characterisation, and takes the band nearest 5.000 GHz at the middle force level from it. The
doubler bank gets the same code, which is the reset value of DBL_OFFSET. Then, each step a plain
ngspice deck in the run folder:

1. **Preset.** A short run of refbuf alone presets its input coupling, whose 38 ns time constant
   would otherwise move the reference edges by tens of picoseconds. Two free runs of 12 ns, with
   pfd and cp left out because they are idle with pfd_en low, give the band's Kvco (its sign is
   checked) and, by a secant step, the control voltage for 5.000 GHz.
2. **Settling run.** 50 reference cycles after a 100 ps step, with refbuf, bias, pfd, cp and
   lpf as transistors. The oscillator and dividers are a phase integrator fitted to the free
   runs, and the banks' control-side load is a capacitor of the value an AC run measures.
   lock_error_ps comes from this run.
3. **Whole-deck run.** The whole deck on transistors for ten reference cycles, started in lock
   from the preset with fb_ck 30 ps late. out_ratio, correction and power_mw come from this
   run. The step is taken with fb_ck late because the whole deck settles with fb_ck about 25 ps
   early at the slow corner, where a step the other way would hardly move the loop.
4. **Model.** The model runs the same two steps from the same preset, sharing the settling run's
   oscillator fit. model_error_pct is the largest difference between its per-cycle phase error
   and the settling run's, as a share of the settling run's error in that cycle, over the cycles
   where that error exceeds a quarter of its peak. The same comparison against the whole-deck run
   is printed as model_error_deck_pct.

The first error of each run must lie within 10 ps of its intended step, every record must reach
its stop time, and an ngspice error, an "aborted" line or a run past its CPU limit fails the
bench. The settling run has no 5 or 10 GHz signal, so it runs with a 10 ps maximum step. Every
other run uses trap with a 2 ps maximum step. The measurements are in `scripts/loopmeas.py`: the
phase error is the nearest fb_ck rising edge minus the ref_ck rising edge at the PFD inputs, so a
negative error means fb_ck leads.

This is the specification's two-run form. The whole deck at a 2 ps step needs about 10 s of CPU a
simulated nanosecond at tt, so 50 reference cycles on transistors would take about an hour.

`benches/loop_behavioural.sp` is the design deck that closed the loop first, on the stand-ins in
`benches/behavioural/`, which have the blocks' ports.

## The logic bench

`scripts/logic_bench.py` is the sign-off bench `logic`. It builds the model with `pll_ctrl`
under Verilator, runs the cases in `tests/cases/logic_cases.txt` on the parameter sets beside it
(both written by `tests/cases/make_logic_cases.py`), and runs the reset test
`tests/logic/reset_tb.sv` in Icarus Verilog, which counts output bits that are unknown after
reset. The cases cover a cold start at tt, slow and fast, the target 0.9 of a band step below a
band and ten placements across one step, the trim at each end of its reach and beyond, a
calibration with no band that reaches the target, the reference stopped while locked, an uneven
logic_ck duty cycle, fb_ck phase-aligned to logic_ck for 10,000 windows, a frequency jump with
relock, the registers' reset values and read-back, and manual band and trim.

## Benches and CPU time

Each bench is run by `signoff sim signoff/pll.toml BENCH --corner CORNER` (or `make
bench-BENCH CORNER=CORNER`). The times are seconds of one thread from the same CI run. blocks, loop and logic print their
own CPU time. For vco, bias_refbuf and div2 the time is the duration of their single-thread
ngspice run, which is close to its CPU time. `.ci/run` counted 5,649 CPU-seconds for the tests
and the whole sign-off, faults included, against 12,000, in 1,485 s on 8 cores. The loop bench
stays within its 27 minutes of CPU at every corner.

| Bench | What it shows | tt | slow | fast |
|---|---|---|---|---|
| blocks | pump, band table, filter, load, reset pulse, then the model's cold start and jitter transfer | 217 | 228 | 236 |
| loop | the blocks part, refbuf preset, two free runs, settling run, whole-deck run and the model | 940 | 925 | 1104 |
| logic | model build and 26 cases, reset test (no corners) | 136 | | |
| vco | every band at 0.3 V, mid and vdd - 0.3 V, Kvco, linearity, peak Vce (review rows) | about 222 | about 224 | about 260 |
| bias_refbuf | logic_ck with bias en low, refbuf idle with a disturbance (review rows) | about 65 | about 68 | about 68 |
| div2 | vco_buf and div2 at 5.45 and 5.7 GHz, and at -40 C at slow (review rows) | about 8 | about 20 | about 8 |

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one subcircuit a block, and the top level `pll_top.spice` |
| `rtl/` | the control logic `pll_ctrl`, one module a file |
| `model/` | the real-number model of the loop |
| `benches/` | block benches (plain ngspice decks), and the behavioural stand-ins with the design deck that closed the loop first |
| `scripts/` | the blocks, loop and logic benches, their measurements, the model wrapper and the lock plot |
| `tests/` | tests of the measurement code and the model, the reset test, and planted faults; `tests/cases/` holds their inputs |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | design review, failure log and plots |
