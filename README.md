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
| locked | loss of lock judged on the per-window count errors summed over two spans | |

Calibration stops with band_fail when the kept band misses the target by more than 8 counts, and
with lock_timeout when lock detect has not passed within 32 windows. Both leave the loop open with
irq high until software restarts it. A clamped trim whose gain misses BW_TARGET by more than 10%
sets trim_fail and irq, and the loop still closes with it.

The force drives vctrl through the ladder and its switches, and C1 follows through R with about
1.2 µs at tt. The close's 64 cycles of mid force after the high force of the trim therefore leave
C1 about 100 mV above mid when the loop closes (103 mV at tt on transistors), and the loop pulls
in from there. In the model at every corner this costs no lock-detect window.

In lock, each window's count error (count less 512) goes into two sums. The short sum covers the
last two windows and catches a gross loss within a window or two. The long sum covers the last
256 windows (0.84 ms), kept as sixteen block sums of sixteen windows, so it spans 241 to 256
windows and exactly 256 at the end of each block. It catches a steady error down to about 15 ppm
and a train of slips, while single slips further apart than the span are forgotten. When either
sum passes ±(tolerance + 1), ±2 at reset, lock drops, lost and irq are set, and calibration
restarts when auto_relock is set. A window error or block sum that reaches ±127 counts as a loss
in itself, so no sum is taken on a clipped value. The count's sampling can add one count at
either end of a span when fb_ck sits on logic_ck's edge, so two slips within one long span may
drop lock, while one slip a span never does. A watchdog in the fb_ck domain drops lock and sets
ref_lost within 16 fb_ck cycles of the reference stopping (16 in the logic bench), without any
logic_ck edge.

band, dbl_band and cp_trim change only while the loop is open. pfd_en is registered from the
state, so on a restart from lock the banks and the trim move one cycle after pfd_en has fallen,
and the trim found by the calibration reaches the pump before pfd_en rises. The logic bench
checks this in every case.

| Addr | Register | Fields | Reset |
|---|---|---|---|
| 0x00 | CTRL | [0] enable, [1] restart (self-clearing), [2] auto_relock, [3] manual_band, [4] manual_trim | 0x05 |
| 0x01 | STATUS | [0] locked, [1] lost (write 1 to clear), [2] ref_lost (write 1 to clear), [3] cal_done, [4] band_fail, [5] trim_fail, [6] lock_timeout | 0x00 |
| 0x02 | BAND | band in use; the written value is used with manual_band from the next start | 8 |
| 0x03 | DBL_OFFSET | signed doubler band offset from the next start, dbl_band = band + offset saturated to 0 to 15 | 0 |
| 0x04 | CP_TRIM | trim in use; the written value is used with manual_trim from the next start | 5 |
| 0x05, 0x06 | BW_TARGET | low and high byte of the trim target | 1704 |
| 0x07, 0x08 | KVCO | last Kvco count difference | 0 |
| 0x09, 0x0A | COUNT | last window count | 0 |
| 0x0B | LOCK_CFG | [3:0] lock windows, [5:4] tolerance | 0x14 |
| 0x0C | STATE | [3:0] sequencer state, read only | 0 |

manual_band, manual_trim, BAND, CP_TRIM and DBL_OFFSET are taken when calibration starts (after
reset, a restart or a relock), so a write to any of them during calibration or in lock takes
effect at the next start. To apply a new band, trim or offset, write it and then write CTRL with
restart set.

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
wires), the PFD reset pulse and the loop's static phase offset (t_static). The model's detector
is skewed so that the loop settles with the phase error at t_static, whatever offset its own
pump mismatch and leakage would give. When vctrl reaches a rail, only vctrl is clamped, and C1
keeps its charge and moves toward the rail through R. The force works as the circuit applies it:
the ladder drives vctrl through its source resistance at that level (r_force, the ladder's
Thevenin resistance and two switches, which the pump run measures), and C1 follows through R.
The model neglects C2's transient of a few nanoseconds, so C1 relaxes toward v_f + i·Rs with the
time constant (R + Rs)·C1, and vctrl sits Rs/(R + Rs) of the way from that level to C1. The
blocks bench holds this against a transistor run of the same force sequence on the pump, filter
and both banks at tt (own row review_close_force, at most 3 mV). Lock time is taken from reset, and the
bandwidth and peaking from sinusoidal reference phase modulation between 0.3 and 30 MHz after a
cold start.

## Results

The figures in the two tables below come from the CI run of 94a751e: `.ci/run` in a clean clone
beside a copy of the shared folder, with an empty HOME, which ran the tests and `signoff run
signoff/pll.toml` whole and ended SIGNOFF OPEN (exit 0, 8,359 units of CPU, 2,329 s on 8 cores,
spec 49 of 56 with the other 7 in `signoff/pending`, faults 3 of 3). They equal those of the CI
runs of 0173ff0 and ff9d6e3 in every row compared by hand, except the model's agreement with the
settling run at tt, 13.54% against 13.55% in a hand run of the loop bench at tt on 5df2d3f, and
power at tt, 1.5 uW higher, both from the pump's start-up circuit. Against the CI run of
3cafd3d, the doubler bank's re-centring moved the feedthrough by 0.8 to 3.3 dB (lower), the
jitter at slow from 0.507 to 0.509 ps and bandwidth and peaking in their fourth to sixth digit.
The 15 ps step of the whole-deck run moved out_ratio by up to 0.0009, and the free runs under
the new doubler moved model_error_pct to 13.6, 18.8 and 15.7%. The vco and dbl_lock rows now
read the range bench. The jitter and spur figures at tt and fast come from a hand run of `make
estimates` on the blocks, detector, spur and jitter code of 43ce341, with the doubler bank
before its re-centring; they were not run again. The last column names the bench, the run inside
it, and whether the figure comes from the model or from the schematic (transistors with
estimated wire loads). The loop's benches do not simulate the drawn bank yet, which is signed
off on its own extracted netlist (The drawn bank). Noise figures are estimates from simulated
sensitivities and device noise, because ngspice has no periodic noise analysis and its devices
are silent in transient.

| Figure | tt, slow, fast | Limit | Bench, run, source |
|---|---|---|---|
| Lock time from reset, with band search and trim | 160.4, 160.4, 160.4 us | 200 us | blocks, model |
| Closed-loop -3 dB bandwidth after trim | 3.580, 3.994, 3.827 MHz | 3 to 5 MHz | blocks, model |
| Closed-loop peaking | 0.48, 0.38, 0.56 dB | 1.5 dB | blocks, model |
| Band and trim picked by the logic | 6 and 4, 3 and 5, 10 and 1 | | blocks, model |
| Integrated jitter, 10 kHz to 78 MHz at 10 GHz | 0.371, 0.509, 0.274 ps | 1.5 ps at slow | blocks, jitter budget (estimate; tt and fast from `make estimates`) |
| Doubled phase noise less the VCO's at 1 MHz | 6.02, 6.02, 6.02 dB | 7 dB (stretch) | blocks, jitter budget (estimate; tt and fast from `make estimates`) |
| VCO phase noise at 1 MHz, free running, 5 GHz | -109.4, -106.7, -112.9 dBc/Hz | | blocks, jitter budget (estimate; tt and fast from `make estimates`) |
| Reference spur at the 10 GHz output, trim 5 | -69.7, -63.8, -72.4 dBc | -40 dBc at slow | blocks, zero-charge detector run, schematic (tt and fast from `make estimates`) |
| 5 GHz feedthrough, worst of 5 mismatch samples | -67.6, -60.5, -73.8 dBc | -30 dBc | doubler, schematic |
| Static phase offset, fb_ck against ref_ck at zero net pump charge | -15.1, -24.6, -7.7 ps | | blocks, detector runs, schematic |
| Kvco at the lock point | 200.6, 215.2, 263.9 MHz/V | | blocks, schematic |
| Pump current at trim 5 | 236, 198, 281 uA | | blocks, schematic |
| C2 with the banks' load and wires | 1.60, 1.71, 1.96 pF | | blocks, schematic |
| PFD reset pulse | 262, 369, 191 ps | | blocks, detector runs, schematic |
| Largest PFD phase error, last ten of 50 cycles after a step from the static offset | 14.5, 23.3, 6.8 ps | 50 ps | loop, settling run, schematic |
| Settling run's largest distance from the static offset, last ten cycles | 0.68, 1.42, 0.92 ps | 2 ps (own row) | loop, settling run, schematic |
| Slow mode left in the last ten cycles, from the model's response to the same step | 0.81, 0.78, 0.52 ps | 1 ps (own row) | loop, model |
| Deck's frequency error at the preset | -0.02, +0.03, +0.62 MHz | | loop, third free run, schematic |
| Output over reference frequency, ten cycles from a 15 ps step off the static offset | 64.0069, 64.0071, 64.0144 | 63.96 to 64.04 | loop, whole-deck run, schematic |
| Correction of the right sign after the step | 1, 1, 1 | 1 | loop, whole-deck run, schematic |
| Power from vdd and vddh, locked | 28.8, 24.9, 35.0 mW | 36 mW at tt | loop, whole-deck run, schematic |
| Model against the settling run | 13.5, 18.8, 15.7 % | 20% | loop, model and schematic |
| Model against the whole-deck run (printed only) | 34.2, 20.6, 55.2 % | | loop, model and schematic |
| Logic bench failures, cases, unknown outputs after reset | 0, 37, 0 | 0, at least 8, 0 | logic, RTL in the model, and Icarus |
| Model's vctrl and C1 against a transistor run of the close's force sequence, larger gap | 1.06 mV at tt | 3 mV at tt (own row) | blocks, close run, model and schematic |
| C1 above the mid force when the loop closes | 103.4 mV at tt | | blocks, close run, schematic |

The lock transient below is the tt corner's settling and whole-deck runs from the CI run of 41cc93d
(loop bench, schematic).

![PFD phase error and vctrl of the settling and whole-deck runs at tt](doc/lock_transient.png)

The design review's own rows, on the block and range benches of the same run (schematic):

| Figure | tt, slow, fast | Limit | Bench |
|---|---|---|---|
| Bank Q at 5 GHz, worst code and control voltage | 29.0, 29.5, 26.9 | at least 20 | bank |
| Kvco over 0.3 V to vdd - 0.3 V, every band | 188 to 239, 173 to 221, 203 to 258 MHz/V | 150 to 300 MHz/V | range |
| Local Kvco near mid against the trim's chord | 6.5, 8.3, 5.3 % | 10% | range |
| Peak Vce of the VCO pair | 1.18, 1.15, 1.24 V | 1.5 V | range |
| Forward and reverse Vbc of the VCO pair | 0.33 and 0.89, 0.21 and 0.82, 0.52 and 1.07 V | 0.56 and 3.8 V | range |
| Peak gate-to-drain or gate-to-source voltage on the bank's switches and varactors | 1.41, 1.32, 1.53 V | 1.6 V | range |
| Doubled output over all bands, locked (own rows; the binding rows wait for the extracted bank) | 8.99 to 10.98, 8.59 to 10.52, 9.42 to 11.47 GHz | at most 9.75 and at least 10.25 GHz | range |
| Smallest overlap of adjacent bands | 48.4, 37.8, 56.6 % | 20% | range |
| Points where the doubler is locked | 100, 100, 100 % | 100% | range |
| Doubler's free-running error over its lock range, worst of the 48 points | 0.29, 0.21, 0.36 | 0.8 | range |
| Its 50 ns run, largest phase excursion from a sub-window's mean | 0.0008, 0.0004, 0.0005 cycle | 0.02 cycle | range |
| Points run directly that held lock | 3, 3, 3 | 3 | range |
| VCO frequency at a 1 ps step against 2 ps | 0.019, 0.018, 0.021 % | 0.2% | range |
| Peak Vce and reverse Vbc in the doubler, every point | 1.33 and 0.75, 1.19 and 0.59, 1.52 and 1.05 V | 1.6 and 3.8 V | range |
| Peak Vce and reverse Vbc in outdrv, every point | 1.04 and 0.34, 1.05 and 0.38, 1.16 and 0.50 V | 1.6 and 3.8 V | range |
| Output swing into 100 ohm and 100 fF pads, lowest point | 491, 278, 664 mVppd | | range |
| Zero resistor of lpf from the filter's AC fit | 12.00 kohm at tt | 10.8 to 13.2 kohm at tt | blocks |
| Bias output 0.1 us after a 1 us supply ramp, over its operating point | 1.000, 1.000, 1.000 | 0.9 to 1.1 | bias_refbuf |
| vdd at which the VCO's bias reaches half its current in that ramp | 0.71, 0.73, 0.69 V | 0.9 V | bias_refbuf |
| logic_ck with bias en low | 78.14, 78.14, 78.15 MHz | 78.0 to 78.25 MHz | bias_refbuf |
| Pump reference 147 us after bias_en, from a 10 ns supply ramp, over its operating point | 1.000, 1.000, 1.000 | 0.99 to 1.01 | cp_start |
| The same at -40 C, 1.14 V and 1.425 V, at tt and slow | 1.000, 1.000 | 0.99 to 1.01 | cp_start |
| div2 ratio at 5.45 GHz, and at slow and -40 C | 2.0001, 2.0001, 2.0001, and 2.0001 | 1.999 to 2.001 | div2 |

The Kvco limits, linearity and peak Vce come from the design review's findings R2, R6, R7 and
R9. The oxide limit is VGD_MAX of sg13_lv_nmos in the kit's PSP model parameters, the reverse
Vbc limit the least BVCBO of npn13g2 in the SG13G2 Process Specification (section 3, Bipolar
Parameters), and the forward Vbc limit the edge of the npn13G2 parameter set's valid range.

The static offset is what pfd and cp leave with refbuf's edge and div16's own edge. div16's
output stage is the same two kit inverters that drive ref_ck, so both PFD clocks rise in about
72 ps at tt (100 ps at slow). Before that change div16's edge was 103 ps at tt, and the offset
read -24.0, -39.9 and -15.2 ps at tt, slow and fast against -14.7, -26.4 and -8.9 ps after it
(hand runs of `make bench-detector` at the reset band). What remains comes from the pump: its up
and down currents differ by 1.5 to 1.9% over the reset pulse, which accounts for 4 to 7 ps of it.

model_error_pct at slow, 18.8%, leaves little margin. The settling run ends 0.7 to 1.5 ps short
of the detector bench's offset at the three corners, and that gap counts most in the cycles
near a quarter of the step's peak. The whole-deck comparison is printed only. With a 15 ps step
the deck's ten cycles stay within a few ps of the offset, so small differences give large shares
there.

The stretch row pn_doubling reads "not measured" at tt and fast in the sign-off, because the
jitter budget runs at slow only. `make estimates` gives 6.02 dB at both.

### Jitter budget

`scripts/jitter.py` runs inside the blocks bench at the slow corner, where the jitter row is
read, and at tt and fast with `make estimates`. The VCO's impulse sensitivity
comes from 24 differential charge kicks of 5 fC in one transient, taken twice with opposite
signs so that the part of the shift that grows with the square of the charge cancels. The device
noise comes from .noise at 24 bias points around the cycle, with the tank held by sources. The
pump is taken from .noise with both currents on at the lock point, over the reset pulse, and the
refbuf (0.4 Vpp sine), pfd, div2, cml2cmos, div16 and outdrv from each stage's output noise over
its edge slope. The filter resistor adds 4kTR. Each source is shaped by the closed-form loop
transfer at the corner's Icp, Kvco, R, C1 and C2, which a test holds within 3% of the model's
jitter transfer. The doubler follows twice the VCO's phase within its lock range and adds its
own noise beyond it.

| Source at slow | fs rms |
|---|---|
| refbuf with a 0.4 Vpp sine | 371 |
| cp | 276 |
| VCO | 164 |
| lpf resistor | 88 |
| pfd | 75 |
| cml2cmos, div16, div2 | 37, 29, 8 |
| doubler, outdrv | 14, 4 |
| Root sum of squares, against 1.5 ps | 507 |

The refbuf and pump terms exceed the plan's 200 and 250 fs, and the VCO term is well under its
350 fs, so the total stays near the plan's 505 fs.

The estimate leaves out the flip-flops inside pfd, the TSPC stages inside div16, common-mode
sensitivity and the filter resistor's flicker noise. The VCO's tail term moved by 6 dB between
kick schemes, so its share is good to about 30%. pn_delta_db compares the free-running curves, so
it is 6.02 dB by construction. The doubler's own noise at 1 MHz lies far below its tracking of
the VCO.

The table and the plot below are the slow corner's budget from the CI run of f757a15 (blocks
bench, schematic, estimate). div16's term fell from 41 fs when its output stage became the kit's
inv_1 and inv_4.

![Phase noise by source at the slow corner](doc/phase_noise.png)

### Reference spur and feedthrough

`scripts/spur.py` takes the last run of the blocks bench's static-offset search: refbuf, pfd,
cp at trim 5 with the bias block, lpf and both banks at the loop's band, with fb_ck from
cml2cmos and div16, at the offset where the net charge per reference cycle is zero, which is the
loop's lock state. The 156.25 MHz component of vctrl over whole cycles is converted to the
10 GHz output as narrowband FM with twice the corner's Kvco.

The doubler bench (`scripts/feedthrough.py`) runs the oscillator chain, both banks on vctrl
behind the real filter with the pump idle, the doubler and outdrv into 100 ohm with 100 fF pads,
for 10 ns at each of five mismatch samples, and takes the 5 and 10 GHz tones of the differential
output over whole periods after 4 ns. The f0 feedthrough comes from the VCO pair's mismatch,
which puts f0 on the tail. In hand runs on an earlier version of the banks, switching that
mismatch off at slow sample 5 took the output from -60.6 to -96.5 dBc, while a separate filter
on each bank's vctrl tap (pole near 180 MHz) moved it by less than 0.1 dB, so the banks' shared
vctrl path does not set it and the tap filter was not added.

### The range bench

The range bench (`scripts/rangebench.py`) runs the oscillator chain as pll_top wires it: the
VCO core with its bank, vco_buf, div2 and cml2cmos, the doubler with its bank on the same vctrl
behind the loop filter, outdrv into 100 ohm with 100 fF pads, the bias block and the top
level's wire loads. At each corner it runs every band at 0.3 V, vdd/2 and vdd - 0.3 V with the
doubler code at DBL_OFFSET's reset value (0, so the code equals the band), for 1.6 ns from a
kick, and reads the VCO frequency, the tail's 2f0 amplitude and every device voltage from
0.75 to 1.55 ns. Four bands (0, 5, 10 and 15) run again at vdd/3, vdd/2 - 0.1 V, vdd/2 + 0.1 V
and 2 vdd/3 for the local slope, read over eight periods from 1.5 ns. A free-running copy of
the doubler with its own bias block, bank, driver and filter, its injection input on a quiet
copy of the tail network, runs at each code and control voltage and gives the free-running
error, the copy's frequency less twice the VCO's.

The lock range is measured directly on both sides at two points: the point of least tail
amplitude, and the vdd/2 point of largest tail. Each ramp holds the point for 3.5 ns, then
moves the VCO's control and the doubler's own control apart to 0.3 V beyond their rails over
8 ns and holds them 3 ns. A ramp counts only if the doubler's phase against twice the VCO's
stays within 0.02 cycle over the hold's last nanosecond and its detuning there is within 0.7
of the range found. The edge is the range that a first-order injection-locked phase model needs
to slip at the moment the doubler slips, scaled from the tail amplitude at the slip back to the
hold's. Every other point's range on each side follows a power of its tail amplitude through
the two direct points. A straight scaling from the least tail, as the plan had it, read the
range at the largest tail 20% and 7% high on the upper and lower
sides at tt, 4% and 24% at slow and 35% and 9% at fast, since the injection pair
compresses its input. A
point counts as locked where its free-running error is within 0.8 of its range on the error's
side. The point where that share is worst then runs 50 ns, and its phase against twice the VCO's
must stay within 0.02 cycle of its mean in each of four 10 ns sub-windows from 10 ns.

| Range bench, CI run of 0173ff0 (schematic) | tt | slow | fast |
|---|---|---|---|
| Doubled output over all bands, locked | 8.989 to 10.984 GHz | 8.591 to 10.518 GHz | 9.415 to 11.467 GHz |
| Smallest overlap of adjacent bands | 48.4% | 37.8% | 56.6% |
| Free-running error over all points | -10 to +42 MHz | -37 to +4 MHz | -5 to +62 MHz |
| Tail amplitude at 2f0 | 66 to 100 mV | 42 to 77 mV | 95 to 129 mV |
| Least tail: band and vctrl, upper and lower range | 15 at 0.30 V, 147 and 143 MHz | 15 at 0.84 V, 100 and 124 MHz | 15 at 0.30 V, 175 and 169 MHz |
| Largest tail at vdd/2: band, upper and lower range | 0, 169 and 185 MHz | 0, 165 and 170 MHz | 0, 164 and 196 MHz |
| Edges found of the four | 4 | 4 | 4 |
| Worst share of the lock range, at band and vctrl | 0.29, 15 at 0.30 V | 0.21, 0 at 0.57 V | 0.36, 15 at 0.96 V |
| Its 50 ns run: largest phase excursion in a sub-window | 0.0008 cycle | 0.0004 cycle | 0.0005 cycle |
| Points locked | 100% | 100% | 100% |
| VCO frequency at a 1 ps step against 2 ps | 0.019% | 0.018% | 0.021% |

The figures are on the schematic bank, so the bench prints them under names with a
`_schematic` suffix, which the project's own rows read (range_out_low_schematic and the others).
The specification takes the range rows on the extracted bank, and the four binding rows
(out_low, out_high, band_overlap and doubler_locked) read figures that only a run on the
extracted bank will print, so they stay in `signoff/pending` until the loop's benches simulate
the extracted bank. On the extracted bank, with DBL_OFFSET at its reset value, the doubler fails
to lock at the loop's band at tt and slow.

![Doubled output against vctrl for every band](doc/tuning_curves.png)

The tuning curves above are the doubled output of every band at the three control voltages
from the same runs, on the schematic bank; a cross marks a point beyond 0.8 of its lock range
(there is none).

The doubler's free-running frequency used to lie below twice the VCO's at every band, control
voltage and corner (the design review's finding N13): -78 to -34 MHz at tt, -102 to -68 MHz at
slow and -76 to -18 MHz at fast in hand runs at bands 0, 3, 7, 11 and 15 (commit 0d37e9d). The
doubler bank's fixed capacitor is now 4 fF smaller and its unit capacitors are 2% under half
the VCO bank's, which tilts the error up towards band 15, so that it takes both signs at each
corner, as the table shows. On the schematic bank every share of the lock range is under 0.5 at
every corner, so the tail coil stays at 3 nH.

The floorplan puts the VCO and doubler cores face to face across a 150 um gap, so the tail route
carries 18 fF and the vctrl route to both banks 44 fF (`blocks/pll_top.spice`). The tail node
is not a resonator at 2f0. As measured for the design review (finding K16), the tail network
alone (the 3 nH coil, its source capacitor, the mirror, the wires and the doubler's input)
resonates near 12.9 GHz and is inductive at 2f0. With the pair, the emitter node peaks near
9.56 GHz through the tank's common-mode resonance, and the emitters drive it as a 2f0 source of
about 81 mV behind 91 ohm. The 2f0 amplitude therefore falls as the coil grows.

| Tail coil | 2 nH | 3 nH | 5 nH |
|---|---|---|---|
| Tail amplitude at 2f0 | 93.2 mV | 77.2 mV | 67.6 mV |
| VCO frequency | 5.0023 GHz | 5.0208 GHz | 5.0331 GHz |

These are hand runs of the locked point of the dbl_lock bench, which the range bench has
replaced, at tt on band 6 and vdd/2, on commit b35fc66 with only the coil's inductance changed
in a copy of the netlist. In the same kind of run, 15 fF more on the tail took 5.1% off the
amplitude at tt on band 6 and 4.4% at slow on band 3. 2 nH would give 21% more amplitude in
less area, but the coil stays at 3 nH, on which the bands and the doubler are centred, because
the range bench's worst share of the lock range is under 0.5 at every corner. `make tail-margin
CORNER=slow` runs the range bench with 15 fF more on the tail. A hand run of it on commit
409983f put the worst share at 0.28 (band 0 at vdd/2) and the least tail at 41.3 mV on band 15
at vdd/2, with ranges of 103 and 108 MHz there, against 0.22 and 42.1 mV without the extra load
in the CI run of 0173ff0, and every point stayed locked. Like `make bench-range`, it ends with
exit status 1 until the loop's benches simulate the extracted bank, because the four binding
range rows get no value; the project's own rows are printed above that.

### Crossings

Each block's shortest bench was run once, outside CI, at the crossings that the specification's
ranges allow, with `make crossings` (configuration `benches/crossings.toml`, which includes the
sign-off configuration and adds only corners). The range runs are hand runs on commit 80b1217,
the bank runs on commit 9c7f163, the div16 runs on commit f757a15 with div16's new output
stage, the cp_start runs on commit 727e811, and the others on the same blocks and benches before
9c7f163.

| Crossing | Process, vdd, vddh, temperature, res and cap, hbt |
|---|---|
| ss_cold | ss, 1.14 V, 1.425 V, -40 C, wcs, wcs |
| ff_hot_low | ff, 1.14 V, 1.425 V, 125 C, bcs, bcs |
| ss_rc_fast | ss, 1.14 V, 1.425 V, 125 C, bcs, wcs |
| ff_rc_slow | ff, 1.26 V, 1.575 V, -40 C, wcs, bcs |

| Bench and figure (limit) | ss_cold | ff_hot_low | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|
| bank: worst Q at 5 GHz (20) | 35.5 | 26.3 | 29.0 | 26.4 |
| range: Kvco over every band (150 to 300 MHz/V) | 166 to 220 | 202 to 264 | 191 to 243 | 185 to 238 |
| range: local Kvco near mid against the chord (10%) | **29.8** | **11.1** | **20.0** | **22.1** |
| range: peak Vce of the pair (1.5 V) | 1.20 | 1.27 | 1.27 | 1.20 |
| range: forward Vbc of the pair (0.56 V) | 0.20 | **0.71** | **0.58** | 0.19 |
| range: peak oxide voltage in the bank (1.6 V) | 1.31 | 1.49 | 1.45 | 1.43 |
| range: doubled output, locked (schematic bank) | 8.68 to 10.63 GHz | 9.36 to 11.30 GHz | 9.40 to 11.31 GHz | 8.60 to 10.65 GHz |
| range: smallest band overlap (20%) | 36.0% | 45.8% | 43.7% | 51.4% |
| range: free-running error of the doubler | +2 to +49 MHz | -1 to +41 MHz | -49 to +6 MHz | +19 to +69 MHz |
| range: worst share of the lock range (0.8), points locked | 0.44, 100% | 0.17, 100% | 0.21, 100% | 0.56, 100% |
| range: lowest output swing, mVppd | 414 | 634 | 477 | 522 |
| bias_refbuf: start-up ratio (0.9 to 1.1), vdd at half current (0.9 V) | 1.000, 0.77 V | 1.000, 0.70 V | 1.000, 0.79 V | 1.000, 0.69 V |
| bias_refbuf: logic_ck with bias en low (78.0 to 78.25 MHz) | 78.15 | 78.15 | 78.14 | 78.15 |
| cp_start: pump reference 147 us after bias_en (0.99 to 1.01) | 1.000 | 1.000 | 1.000 | 1.000 |
| div2: ratio at 5.45 GHz (1.999 to 2.001), least tail Vds | 2.0001, 0.24 V | 2.0001, 0.28 V | 2.0001, 0.24 V | 2.0001, 0.34 V |
| div16 with cml2cmos: ratio at 2.5 and 3.0 GHz (rerun with the kit-cell output stage) | 16, 16 | 16, 16 | 16, 16 | 16, 16 |
| pfd_cp: pump at trim 5 up and down, reset pulse | 184 and 182 uA, 392 ps | 261 and 263 uA, 264 ps | 236 and 234 uA, 407 ps | 233 and 233 uA, 215 ps |
| pfd_cp: idle leakage into vctrl | 0.001 nA | 1.5 nA | 1.3 nA | 0.02 nA |

Figures in bold miss their row. No mend has been tried for them yet, and they are listed in
`signoff/pending`. The Kvco linearity misses come from the varactor groups' weights, which were
fitted at the three sign-off corners only. The range bench reads the slope with the whole chain
and the loop filter, where the vco bench had read 23.3, 9.7, 18.9 and 22.1% without them, so
ff_hot_low now misses too. The forward Vbc misses appear at the two crossings with bcs passives
at 125 C, where the rhigh under the tail mirror is at its lowest and the tail current at its
highest. That cause is inferred and not yet checked by a run. The doubler's error does not
take both signs at ss_cold and ff_rc_slow, and at ff_rc_slow its worst share is 0.56, above
the 0.5 that the sign-off corners keep, though under the 0.8 at which a point counts as
unlocked. The TSPC counter's leakage case (ff, 125 C, 1.14 V) is ff_hot_low, where div16 counts
correctly at 2.5 and 3.0 GHz. The bias_refbuf bench failed its operating point at ss_cold until
its npn13G2 diode loads were replaced by NMOS diodes (see the design failures log).
`benches/crossings.toml` triples every time-out, since the crossings run many benches side by
side.

## The drawn bank

vco_bank is drawn in Magic by `layout/draw_vco_bank.tcl`, and `make layout` builds it into
`build/layout/`. The cell is 150.0 × 129.45 µm (19,418 µm²) and holds exactly the schematic's
devices, without its estimated wire loads. The p half lies left of the centre line and the n half
is its mirror image, so the two tank sides see the same wiring. In each half the 15 unit cells
of the four bits sit in a 3 × 5 array whose centre site holds bit 0, so every bit's cells share
one centroid:

```
3 2 3
3 1 3
2 0 2
3 1 3
3 2 3
```

The four switches are stacked on the centre line with their fingers across it. Each polarity's
diffusions are collected at its own end of the fingers, because the first drawing, with both
polarities strapped on stacked Metal2 to Metal5 plates 0.6 µm apart, put 110 fF between sp3 and
sn3 and cost the bank 23% of its span (see the design failures log). The varactor groups sit in
a column outside the array with their rhigh gate feeds beside them, the low-band coupling
capacitors in a row under it, and the inverters, the transmission gate, the bias ladder and its
decoupling capacitors at the bottom. The coils stay outside the cell.

![vco_bank as drawn](doc/vco_bank_layout.png)

The tank trunks run on 6 µm TopMetal2 strips over each column of unit cells, with a TopVia2 array
onto every capacitor. A 2.0 µm TopMetal2 bridge joins each pair of neighbouring strips in the
channel between rows 0 and 1, so that no 2.6 µm gap between strips runs for more than 50 µm (the
kit's rule TM2.bR asks 5 µm of space beside a line wider than 5 µm over a longer run). Substrate
ties lie above, between and below the switches; the one between bits 2 and 3 keeps every part of
bit 3's 24.8 µm diffusion within 20 µm of a tie (LU.b). Magic's GDS lacks EXTBlock over the rppd
and rhigh bodies and nSD over rhigh, so `layout/finish_gds.py` adds them as the kit's PCell draws
them before the GDS goes to sign-off.

### Extraction and the finger merge

Magic extracts every finger of a multi-finger device as a transistor of its own (210 devices),
which makes a run of the oscillator chain about twice as costly. `make extracted` therefore runs
`signoff extract` on a configuration without the `extracted` key (`layout/extract.toml`) and
merges each device's parallel fingers back into one instance (`layout/merge_fingers.py`). The
merge uses the m form: one finger's w with m equal to the number of fingers, and the diffusions
averaged. In hand runs on the first drawing of the bank it kept Magic's own netlist's tank
capacitance within 0.001% (codes 0, 7 and 15 at three control voltages) and its bank Q to five
digits. The ng form, as the schematic writes the devices, lowered the tank capacitance of a probe
cell by about 5%, because the kit's model divides the outer fringe by ng. The merged netlist holds the
schematic's 100 instances and all 444 of Magic's parasitic capacitors and ties, and the merge
fails if its instance count differs from the schematic's. signoff/vco_bank.toml signs the bank
off on this netlist (`build/layout/vco_bank_merged.spice`), which is rebuilt from the current
layout in every run.

One run of the oscillator chain costs 2.0% more on the merged netlist than on the schematic bank:
18.81 against 18.44 billion instructions under callgrind for the range bench's point deck at
band 15 and 0.3 V at tt (1.6 ns, 2,313 against 2,288 equations). Magic's own netlist takes
3,603 equations and 32.06 billion instructions there, 74% more than the schematic's. The figures
come from hand runs on commit 40eff09.

### What the extraction adds

The table gives the bank's differential capacitance at 5 GHz (`benches/bank_cap.sp`) on the
schematic that the loop's benches simulate (with its wire loads), on the schematic without them,
and on the merged extraction. It comes from hand runs of `signoff sim CONFIG bank_cap`, the
schematic columns on commit 40eff09 and the extracted column on commit c149a00.

| Code, vctrl | Corner | Schematic with wire loads (fF) | Schematic bare (fF) | Extracted (fF) |
|---|---|---|---|---|
| 0, 0.3 V | tt, slow, fast | 243.1, 247.7, 241.9 | 229.1, 233.2, 228.4 | 282.4, 287.3, 280.5 |
| 0, vdd - 0.3 V | tt, slow, fast | 202.5, 210.7, 196.2 | 187.8, 195.7, 182.0 | 237.8, 246.8, 230.2 |
| 15, 0.3 V | tt, slow, fast | 542.1, 579.9, 507.1 | 533.8, 571.3, 499.1 | 549.3, 586.9, 514.7 |
| 15, vdd - 0.3 V | tt, slow, fast | 489.0, 531.4, 447.2 | 479.5, 521.8, 437.8 | 492.6, 535.5, 450.6 |

Code 15 gains only 7 fF over the schematic, while code 0 gains 34 to 40 fF, so the bank's span
between codes 0 and 15 at 0.3 V shrinks from 299 to 267 fF at tt. Most of the gain at code 0 is
the Metal1 on the switches' diffusion strips, which alternate between the two switch nodes at
0.51 µm pitch and must stay contacted along their width (about 25 fF at code 0 by Magic's
sidewall rule). The rest is the switch nodes' own capacitance to vss and to each other. The
loop's benches still simulate the schematic with its wire loads, so the bands and the doubler
have not yet been re-centred on these figures.

`layout/bank_caps.py` gives the wiring capacitance that the merged netlist adds to each node,
to every other net and to vss alone, against the wire load that the schematic estimated (hand
run on commit c149a00):

| Node | Extracted, to all nets (fF) | To vss (fF) | Schematic estimate (fF) |
|---|---|---|---|
| tank_p, tank_n | 30.6 each | 11.6 | 10 |
| sp0, sn0 | 15.7, 15.1 | 5.2, 4.7 | 3 |
| sp1, sn1 | 27.0, 26.0 | 5.6, 4.9 | 4 |
| sp2, sn2 | 47.8, 47.0 | 9.3, 8.6 | 6 |
| sp3, sn3 | 83.6, 82.6 | 15.3, 14.3 | 10 |
| gp0 to gp2 (gn equal) | 7.5, 7.5, 7.6 | 3.5 to 3.9 | 2 |
| gxp0 to gxp2 (gxn equal) | 5.3, 5.2, 4.3 | 2.3 to 2.7 | 2 |
| vctrl | 56.0 | 21.7 | 8 |

Of tank_p's 30.6 fF, 11.6 fF go to vss and most of the rest to the switch nodes under the trunk
(6.5 fF to sp3), which count on the tank only while their bit is on. The switch nodes' totals
include the Metal1 coupling between sp and sn of the same bit (5.2, 10.4, 20.8 and 41.5 fF for
bits 0 to 3). vctrl's 56 fF adds about 4% to C2.

### Trunk resistance and bank Q

Capacitance-only extraction cannot see the trunks' resistance, so the drawing script computes
it from the TopMetal2 and TopVia2 shapes it draws, with the kit's typical sheet and via
resistances (0.011 Ω/sq and 1.1 Ω a via, from the kit's interconnect technology file, entries
TopMetal2 and TopVia2). Each side's figure is that of its worst capacitor group: the port bar
to the group's strip, a third of the strip down to its farthest cell (a uniformly loaded line),
and the group's TopVia2 arrays in parallel. The bridges between strips are left out, since a
parallel path can only lower the figure. It is 0.184 Ω on each side, written to
`build/layout/vco_bank_trunk.spice`. The bank bench (`benches/vco_bank_q.sp`) puts it in series
at each tank port and raises it with aluminium's 3e-3/K, and prints the Q at the pins beside it.

| bank_q, lowest over 16 codes and 13 control voltages | tt | slow | fast |
|---|---|---|---|
| Extracted, with the trunk (row bank_q, at least 20) | 39.8 | 30.0 | 47.2 |
| Extracted, at the pins | 53.3 | 40.8 | 60.6 |
| Schematic with wire loads (row review_bank_q) | 29.0 | 29.5 | 26.9 |

The trunk costs about a quarter of the bank's Q at every corner. The lowest Q is at code 15 and
0.3 V on the extracted bank, and at code 0 on the schematic. The extracted bank reads higher
mainly because the m form gives every finger of the kit's RF varactor its own gate and
substrate resistances: in a hand run of the bank deck at tt with the schematic's varactors
rewritten in the m form, code 0's Q at the pins rose from 26.8 to 44.9. The switches' source and
drain wiring is not extracted as resistance either. A hand estimate from Magic's sheet and via
values puts it at about 0.39 Ω for bit 3 against its channel's 1.82 Ω at tt, and the bank bench does
not carry it. The figures come from `signoff run signoff/vco_bank.toml` on commit c149a00 (hand
run), and at the crossings bank_q reads 41.6, 33.9, 33.5 and 42.9 (ss_cold, ff_hot_low,
ss_rc_fast, ff_rc_slow; `signoff sim benches/crossings_bank.toml bank`, hand runs on commit
c149a00).

### Sign-off of the bank

`signoff run signoff/vco_bank.toml` (kind analog) runs the kit's DRC, LVS against the schematic
without its wire loads (`build/layout/vco_bank.spice`, made by `make layout` and not committed),
the extraction, and bank_q at tt, slow and fast. The layout fault `layout_msb_switch_fingers`
draws bit 3's switch with six fingers in place of 48, and LVS catches it. Its build step,
`make extracted-if-matched`, redraws the bank and passes without a merged netlist when signoff
refuses to extract a layout that fails LVS, so that the caught fault does not read as a failed
build.

The kit's KLayout deck, which the sign-off's DRC runs, does not flag two of the kit's rules on
this drawing: its TM2.bR passed two plain 6 µm TopMetal2 strips 1 µm apart over 57.9 µm in a hand
run of its topmetal2 table, and its LU.b passes a whole diffusion when any part of it is within
reach of a tie. `make layout-rules`, a step of `make test`, therefore judges both on every drawing
with `layout/check_rules.py`, which reads them as their texts in the deck state them: no space
under 5.0 µm beside a TopMetal2 line wider than 5.0 µm over a stretch longer than 50.0 µm, and
every part of N+ Activ outside NWell within 20.0 µm of a pSD tie. It prints a line a rule and
fails on any miss. On commit c149a00 both read 0 of their rule, and the kit's full deck
(`run_drc.py`, density rules off) reported no violation (hand runs). Its unit tests draw small
cases of each rule and the two planted patches `tests/faults/layout_no_bit3_tie.patch` and
`tests/faults/layout_trunk_unbridged.patch`, and each patch is caught by its own rule.

## Running it

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Verilator 5, Icarus Verilog,
Magic, Netgen and KLayout with its Python module (`$PYTHON_EXE`, or `/opt/eda/bin/python3` when
that is not set), Python 3 with its venv module, and the `signoff` command, which is the
project's sign-off. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list. On first use the Makefile builds the
Python environment that its targets run in (`build/venv`, with the pinned packages of
`requirements.txt`), so nothing else has to be installed by hand.

The main job runs the typical lock on transistors, prints its figures and writes
`doc/lock_transient.png`:

```
make lock
```

The tests run the measurement and model tests, draw the bank and judge its two layout rules that
the sign-off's DRC does not flag (Sign-off of the bank), extract it, and then run
`signoff run` whole on every configuration in `signoff/` (the loop's, then the drawn bank's):

```
make test
```

In a fresh clone with an empty HOME on the 8-core machine of the last CI run, `make unit` took
91 s, 12 s of it for the Python environment, and `make lock` then took 660 s (hand runs on
commit 63f0cce). `make test` is what CI runs, and its time is given under Benches and CPU time.
`make layout` draws the bank in about 2 s and `make extracted` extracts and merges it in about
4 s more. `make layout-rules` judges the drawing in 0.2 s, and the unit tests of that check take
about 6 s, 2 s of it for the two planted drawings (hand runs on commit c149a00).

One bench at one corner runs with `make bench-NAME CORNER=tt` (or `slow`, `fast`), for example
`make bench-blocks CORNER=slow`. `make estimates` runs the jitter budget and the spur at tt
and fast, where no row reads them. The logic bench runs on its own with
`python3 scripts/logic_bench.py FOLDER`. `make crossings` runs each block's shortest bench at
the four crossings into `build/crossings/`, and `make crossings CROSSING_BENCHES=range` only the
range bench there (about 800 CPU-seconds a crossing). `make tail-margin CORNER=slow` runs the
range bench with 15 fF more on the tail route into `build/tail-margin/`. `make cpu-reference`
times the reference job that CPU figures are counted in
(Benches and CPU time).

## The blocks bench

`scripts/blocks.py` is the sign-off bench `blocks`. At each corner it characterises the blocks on
transistors and runs the model:

1. **Pump.** Up and down current at every trim code with vctrl at mid-supply, the idle
   leakage, and the three force levels with the filter attached, all by operating point with
   the current from the bias block.
2. **Band table.** The oscillator with its loads (bias, vco_core, vco_bank, vco_buf, div2,
   cml2cmos, doubler, dbl_bank and outdrv) at every band and force level, each a 1.2 ns
   transient from its own operating point. A stepped transient is too short, because the
   varactor gates settle through about 118 kΩ.
3. **Filter and load.** R, C1 and C2 from an AC fit of lpf, and the banks' and idle pump's load
   on vctrl at the band the loop will use.
4. **Static phase offset.** The detector path at the band's lock point: refbuf from its
   0.4 Vpp reference, cml2cmos and div16 from a 2.5 GHz drive at div2's level and source
   impedance, pfd, cp at trim 5, lpf and both banks, with the top level's wire loads
   (`scripts/detector.py`). A short probe finds where div16 puts its edges, and a secant search
   over the reference's delay finds the offset where the net pump charge over a reference cycle
   is zero. The model takes it as t_static, and the reset pulse (the time both pump currents are
   on) is read from the same run.
5. **Model.** The parameter file, a cold start with the logic from reset, and the jitter
   transfer. A closed-form loop transfer is printed beside the model's figures, and a test
   compares the two.
6. **Reference spur.** The 156.25 MHz component of vctrl in the last zero-charge run of step 4,
   which is the loop's lock state with div16's own edge (`scripts/spur.py`). At the slow corner
   the search ends within 0.2 ps of zero charge for it, elsewhere within 1 ps.
7. **Jitter budget.** The VCO's sensitivity and noise, the other sources, and their sum through
   the loop (`scripts/jitter.py`).

Steps 6 and 7 run at the slow corner only, where their rows are read. `make estimates` runs them
at tt and fast as well (BLOCKS_ESTIMATES=all), into `build/estimates/`. The loop bench repeats
steps 1 to 4 only, and step 2 at its own band alone. `make bench-detector CORNER=tt` runs step 4
alone at the reset band.

## The loop bench

`scripts/loop.py` is the sign-off bench `loop`. It starts with the blocks bench's
characterisation, with the band nearest 5.000 GHz at the middle force level and the static
offset from step 4. The doubler bank gets the same code, which is the reset value of
DBL_OFFSET.

The loop's runs use no other band, so the bench does not take the whole band table. A bisection
at the middle force level finds the band, each of its steps a run of one band on the band
sweep's deck with the same frequency count, and one more run adds that band's low and high
levels. The two middle bands give the direction in which frequency runs with the code, so the
search takes at most five runs and picks the band that the whole table gives, a tie going to
the lower code. It fails if the bands it measures do not run one way with the code. The
parameter file of the bench's model runs holds that band's row alone. Those runs tune the
oscillator from the fitted line (+f_fit) and read no band table, and the model refuses a file
with bands left out in any run without that line.

After the characterisation, each step is a plain ngspice deck in the run folder:

1. **Preset.** refbuf's input coupling is preset from the steady state of a run of refbuf alone,
   because its 38 ns time constant would otherwise move the reference edges by tens of
   picoseconds. Two free runs of 12 ns, with pfd and cp left out because they are idle with
   pfd_en low, give the band's Kvco (its sign is checked) and, by a secant step, the control
   voltage for 5.000 GHz. The tank's amplitude and bias settle with a time constant of about
   11 ns, which holds the mean frequency about 1 MHz above the settled one, so each run's
   frequency is the end point of an exponential fit of its settling. A third free run at the
   preset prints the deck's frequency error there (preset_freq_error_mhz).
2. **Whole-deck run.** The whole deck on transistors for ten reference cycles, started in lock
   from the preset with fb_ck 15 ps late of the static offset. out_ratio, correction and
   power_mw come from this run, and correction is judged against the static offset. The deck's
   VCO runs some 0.3 MHz off the free runs' preset over its first tens of nanoseconds, which
   moves the phase by about 0.4 ps a cycle, and with the re-centred doubler a 10 ps step no
   longer stood clear of that at tt (design failures log).
3. **Settling run.** 50 reference cycles after fb_ck is stepped 10 ps early of the static offset,
   with refbuf, bias, pfd, cp and lpf as transistors and the pump's wire loads. The oscillator
   and dividers are a phase integrator fitted to the free runs, which drives div16's own output
   stage (`xob` and `xout`, taken from `blocks/div16.spice`) with the free runs' q4 edge, so the
   PFD sees the edge the whole deck gives it. The run fails unless its fb_ck rises within 5% of
   the whole deck's. The banks' control-side load is a capacitor of the value an AC run
   measures. lock_error_ps comes from this run, and offset_gap_ps is the largest distance of its
   last ten errors from the static offset.
4. **Model.** The model runs both steps from the same preset, stepped to each run's own first
   error, and shares the settling run's oscillator fit. model_error_pct is the largest
   difference between its per-cycle phase error and the settling run's, as a share of the
   settling run's distance from the static offset in that cycle, over the cycles where that
   distance exceeds a quarter of its peak. The same comparison against the whole-deck run is
   printed as model_error_deck_pct, and model_tail_ps is the model's largest distance from the
   static offset over the last ten cycles, which is the slow mode that the step leaves.

The whole deck holds its reference at the sine's first peak or trough and lets it run from there,
so that the operating point sees one of two levels far from refbuf's threshold instead of
whatever the sine reads at time 0. Every later edge falls where the running sine puts it. A
sine running from time 0 made the operating point take another path for a start moved by 0.02
ps, and the transient then stopped at the VCO pair (Design failures, Closed loop). refbuf's
coupling node is preset from the steady state, corrected by up to four short runs of refbuf
alone until the node meets its steady state half a period after the hold. The free runs keep the
running sine, because their reference edges also time the settling run. The operating point
still goes through gmin stepping, because the HBTs' thermal nodes start from a NaN in the
temperature limiting, but it now comes out the same within 1 uV for starts 0.01 and 0.02 ps
apart (hand runs of the operating point at tt).

`LOOP_PHASE_SHIFT_PS` moves the whole deck's reference start by that many picoseconds. Run at tt
with shifts of 0, 0.3 and 0.6 ps (commit 75088b4, outside CI, three runs side by side), the loop
bench passed each time. The deck's first errors were -4.92, -5.23 and -5.53 ps against -5.10,
-5.40 and -5.70 ps intended, out_ratio read 64.0066, 64.0064 and 64.0062, and
model_error_deck_pct 9.86, 10.12 and 10.39%. The settling run does not use the knob, so
lock_error_ps (14.524), offset_gap_ps and model_error_pct were the same in all three:

```
LOOP_PHASE_SHIFT_PS=0.3 make bench-loop CORNER=tt
```

The first error of each run must lie within 10 ps of its intended step, every record must reach
its stop time, and an ngspice error, an "aborted" line or a run past its CPU limit fails the
bench. The settling run has no 5 or 10 GHz signal, so it runs with a 10 ps maximum step. Every
other run uses trap with a 2 ps maximum step. The measurements are in `scripts/loopmeas.py`: the
phase error is the nearest fb_ck rising edge minus the ref_ck rising edge at the PFD inputs, so a
negative error means fb_ck leads.

This is the specification's two-run form. The whole deck at a 2 ps step needs about 6.2 units of
CPU a simulated nanosecond at tt (428 units for 68.5 ns in the CI run of 43ce341), so 50
reference cycles on transistors would take about 2,000 units in one thread, over half an hour.

With a damping near 2, the filter's zero leaves a slow mode of about 0.9 us that carries some 7%
of a phase step, so the steps are small and start from the loop's own equilibrium. The whole
deck's output ratio moves by about 0.001 for each picosecond the loop corrects in its ten cycles.

`benches/loop_behavioural.sp` is the design deck that closed the loop first, on the stand-ins in
`benches/behavioural/`, which have the blocks' ports.

## The logic bench

`scripts/logic_bench.py` is the sign-off bench `logic`. It builds the model with `pll_ctrl`
under Verilator, runs the cases in `tests/cases/logic_cases.txt` on the parameter sets beside it
(both written by `tests/cases/make_logic_cases.py`), and runs the reset test
`tests/logic/reset_tb.sv` in Icarus Verilog, which counts output bits that are unknown after
reset. The cases cover a cold start at tt, slow and fast, the target 0.9 of a band step below a
band and ten placements across one step, the trim at each end of its reach and beyond, a
calibration with no band that reaches the target, the reference stopped while locked (lock must
fall 12 to 16 fb_ck cycles later), an uneven logic_ck duty cycle, fb_ck phase-aligned to
logic_ck for 10,000 windows, a frequency jump with relock, the registers' reset values and
read-back, manual band and trim, manual_band written during the band search and manual_trim
during the trim, and one, two and four fb_ck edges dropped in lock on the slow parameter set
(lock held, held, and lost with lost, irq and the restart).

Six cases check the loss of lock over two spans and the register writes. On the slow set, three
single slips 300 windows apart keep lock, and three slips within one window and a slip every
third window drop it at the third slip. On the matched set, 130 single slips spaced one long
span apart keep lock, and eight missing edges after them drop it. On the tt set, the reference
ramps over 100 µs to 0.05% beyond the reach of the locked band with vctrl at the top rail, lock
must fall after the ramp has left the band's reach, and calibration finds a new band. After a
manual start at tt, BAND, CP_TRIM and DBL_OFFSET are written in lock; nothing may move until a
restart, which must take all three. In every case the bench also counts changes of band,
dbl_band or trim with pfd_en high, and fails the case on any.

## Benches and CPU time

CPU time is counted in units of a reference job, so that the figures and the CI gate mean the
same on a faster or a slower machine. One unit is one CPU-second on the machine where `make
bench-blocks CORNER=slow` on commit a5f822c takes 333 CPU-seconds. The reference job
(`scripts/reference_job.sp`) is an 80 ns transient of an 11-stage CMOS ring and a 3-stage
npn13G2 CML ring on the kit's typical models, and it must never change with the design. `make
cpu-reference` times it on your machine.

`.ci/run` times the job in three rounds of as many copies at once as the sign-off has job slots
(the machine's cores), once before `make test` and once after. The CPU of `make test` is scaled
by 30.35 units over the mean CPU-seconds of one copy over both timings. `.ci/run` prints each
round, the two timings and their spread, the raw and scaled totals, the wall time and the
longest chain (the longest bench run plus the faults), and fails when the total passes 12,000
units, when a copy of the job fails or prints no ring period, or when the sign-off leaves no
report.

The constant 30.35 units a copy is the median of three pairs, run on one 8-core machine with
nothing else running. Each pair is `make bench-blocks CORNER=slow` on a5f822c between two
timings of one round of eight copies, and gives 333 units over the blocks run's CPU-seconds
times the mean of the two timings.

| Pair | Copy before (CPU-s) | blocks at slow (CPU-s) | Copy after (CPU-s) | Units a copy |
|---|---|---|---|---|
| 1 | 31.78 | 349.06 | 32.31 | 30.57 |
| 2 | 32.31 | 325.74 | 27.06 | 30.35 |
| 3 | 27.06 | 319.97 | 26.95 | 28.10 |

Two clean-clone CI runs of a5f822c with this timing (one round each side) were then made on the
same machine (the second with three bench runs of another task beside it for about 20 s near its
start, and short runs of refbuf alone during its first 15 minutes), against the 7,907 CPU-seconds that a5f822c's CI counted on the machine
that defines the unit. They counted 8,036 and 7,952 CPU-seconds of raw CPU, and 8,414 and 7,126
units: 6.4% above and 9.9% below, 7,770 (1.7% below) on average. The raw CPU of the two runs
agreed within 1.1%, while the job's timings before and after moved by -8.6% in the first run and
+10.7% in the second, and the eight copies of one round differed by up to 15%. The job is
therefore timed in three rounds a side, which the constant does not change, and a single run's
total in units should be read as within about 10%.

In the CI run of 5de59e2 (a clean clone beside a copy of the shared folder, CI=true, empty HOME,
nothing else running on the 8-core machine) the three rounds before `make test` read a mean of
24.73 CPU-seconds a copy and the three after 27.79, a spread of +11.7%, so one CPU-second there
was 1.156 units. The tests, the Python environment's build, the bank's drawing, its layout-rules
check and extraction, and both sign-off runs, four faults included, took 7,213 CPU-seconds,
which is 8,336 units against the limit of 12,000, in 1,713 s of wall time. The longest chain was
the loop bench at fast (745 s of wall time) plus the loop's faults (571 s). Earlier clean-clone
runs on this machine counted 8,356 units (bbc14a8, 8,025 CPU-seconds at 1.041), 7,971 units
(7faa00b, 8,967 CPU-seconds at 0.889), 8,359 units (94a751e, 9,459 CPU-seconds at 0.884) and
7,993 units (512b68e, 8,676 CPU-seconds at 0.921).

The CI run of ff9d6e3 counted 8,278 units (7,015 CPU-seconds at 1.180). The machine ran faster
there than in the CI run of 0173ff0, which counted 8,778 CPU-seconds at 0.797 units a CPU-second
(6,994 units): the reference job took 32% less CPU a copy and the blocks bench at slow 37% less,
so part of the rise in units is the unit's own scatter. Earlier runs on this machine counted
6,955 units (38e0b94, at 0.904 units a CPU-second), 8,615 units (3cafd3d), 9,911 units (43ce341)
and 8,476 units (41cc93d). Between 43ce341 and 41cc93d the raw CPU rose by 8% while the
reference job took 8% less CPU a copy, so the total in units moved by 17%. A total within about
2,000 units of the limit can therefore fail on a single run.

Each bench is run by `signoff sim signoff/pll.toml BENCH --corner CORNER` (or `make
bench-BENCH CORNER=CORNER`). The table gives each bench's CPU in units from the CI run of
5de59e2. For blocks, loop, range, doubler and logic they are the CPU figures that each bench
printed (for logic the model build and the cases), times 1.156. For the other benches they are
the durations of their single-thread runs in that run, times 1.156, which are close to their
CPU. The drawn bank's line is a hand run on commit 5de59e2 right after that CI run, with nothing
else running: `make extracted` 3.3 CPU-seconds, `make layout-rules` with its redraw 1.4, and
`signoff run signoff/vco_bank.toml` 54.5, 59 CPU-seconds in all, taken at the CI run's 1.156
units. The budget column is the plan's, in units.

| Bench | What it shows | tt | slow | fast | Budget |
|---|---|---|---|---|---|
| blocks | pump, band table, filter, load, static offset and reset pulse, the model's cold start and jitter transfer; the close's force sequence at tt; spur and jitter budget at slow | 270 | 446 | 304 | 270 (460 at slow) |
| loop | the loop's band only (a bisection of up to five runs and its three force levels), pump, filter and static offset, three free runs, the reference hold, whole-deck run, settling run and the model | 743 | 738 | 858 | 600 |
| range | 48 points of the chain, 16 slope runs, 48 free-running copies, four lock-range ramps with their free copies, the 50 ns run and the 1 ps step check | 618 | 636 | 764 | 550 |
| logic | model build and 37 cases, reset test (no corners) | 394 | | | 270 with the tests and builds |
| doubler | five mismatch samples, band pick and 10 ns each | 208 | 217 | 298 | 45 a sample |
| bank | AC run of both banks, 16 codes at 13 control voltages | about 11 | about 12 | about 12 | 320 for bank, bias_refbuf and div2 |
| bias_refbuf | logic_ck with bias en low, refbuf idle, supply-ramp start-up | about 80 | about 78 | about 81 | |
| div2 | vco_buf and div2 at 5.45 and 5.7 GHz, and at -40 C at slow | about 11 | about 22 | about 11 | |
| cp_start | bias and cp from a 10 ns supply ramp for 148 us, and again at -40 C and 1.14 V at tt and slow | about 23 | about 23 | about 12 | none in the plan |
| vco_bank configuration | drawing, layout-rules check, extraction and merge, DRC, LVS, pex, bank_q at three corners and the layout fault | about 68 in all | | | 200 |

The faults of signoff/pll.toml took 571 s of wall time. The filter fault is caught by the
model's peaking row, so it reruns the blocks bench at all three corners, which took 280, 394
and 288 CPU-seconds (1,113 units). The logic fault took 105 CPU-seconds (121 units) and the bank
fault three AC runs of about 10 s each (35 units), so the faults came to about 1,269 units,
over the plan's 1,200. Their raw CPU, 1,097 CPU-seconds, is under the 1,138 of the CI run of
bbc14a8 (1,185 units at 1.041 units a CPU-second); the rise in units is this run's larger
unit. The layout fault redraws and re-extracts the bank in about 4 s. The loop bench stays
over its budget of 600 units at every corner, since its whole-deck run alone takes about half of
it, the range bench over its 550 at every corner, and the blocks bench over its 270 at fast
(304). The logic bench is over its share of the budget, mostly for the case
gross_loss_after_slips, whose 130 slips must lie a long span of 256 windows apart (110 ms of
simulated time). The doubler's samples cost 41 to 63 units each against the budget's 45, and
the 559 tests took 74 s of wall time with one model build shared between them, about 6 s of it
for the layout-rules check's tests and their two planted drawings.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one subcircuit a block, and the top level `pll_top.spice` |
| `rtl/` | the control logic `pll_ctrl`, one module a file |
| `model/` | the real-number model of the loop |
| `benches/` | block benches (plain ngspice decks) with the drawn bank's Q and capacitance decks, the crossings configurations, and the behavioural stand-ins with the design deck that closed the loop first |
| `layout/` | the drawing script of vco_bank, its implant step and picture, the check of two layout rules, the extraction configuration, the finger merge and the wiring-capacitance table |
| `scripts/` | the blocks, loop, range, logic, detector and doubler benches, the band pick, spur and jitter budget, the parts they share (`benchparts.py`: records, supplies, control, bias block, wire loads, pump, filter, control-side load, PFD edges and the tuning table), their measurements, the model wrapper, the lock and tuning-curve plots and the CPU units with their reference job |
| `tests/` | tests of the measurement code and the model, the reset test, and planted faults; `tests/cases/` holds their inputs |
| `signoff/` | the sign-off configurations (the loop's, of kind models, and the drawn bank's, of kind analog), the locked limits and the pending list |
| `doc/` | design review, failure log and plots |
