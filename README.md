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
one SPICE subcircuit in `blocks/`, drawn from kit devices only (npn13G2, sg13_lv_nmos and
sg13_lv_pmos, rppd, rsil, cap_cmim and kit standard cells). The coils are a pi model
(`blocks/coil.spice`) with Q = 10 at their own frequency at 27 °C. `blocks/pll_top.spice` wires the
blocks together and is included by the loop decks.

## Results

RESULTS_TABLE

Every figure above comes from the schematic (transistors with estimated wire loads); nothing is
extracted from layout yet, and no figure comes from a model. Rows of the specification that are
not yet met or not yet built are listed, each with its reason, in `signoff/pending`.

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

LOOP_TEXT

## Benches and CPU time

BENCH_TABLE

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one subcircuit a block, and the top level `pll_top.spice` |
| `benches/` | block benches (plain ngspice decks), and the behavioural stand-ins with the design deck that closed the loop first |
| `scripts/` | the loop bench, its measurements and the lock plot |
| `tests/` | tests of the measurement code; `tests/cases/` holds their inputs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, failure log and plots |
