# Design failures

Each entry gives what failed, its cause and its fix, grouped by block. Figures are from the
schematic at the corner named.

## Closed loop

- The whole transistor deck could not settle the loop within 30 minutes of CPU (CPU-seconds of
  the machine of that time, not timed in units). A 26 ns free-running run of the deck took 254 s
  at tt, so 50 reference cycles (about 340 ns) would take close to an hour. Cause: about 400 PSP
  transistors, 90 rppd resistors and 25 HBTs at a 2 ps step.
  Fix: the specification's two-run form. The settling run keeps refbuf, bias, pfd, cp and lpf as
  transistors with the oscillator and dividers fitted to the deck's own free-running runs, and the
  transistor run covers 20 reference cycles of the whole deck.
- The settling run held a static phase error of -50 to -59 ps at tt, while the pump bench read
  -9 ps. Cause: the fitted feedback divider drove fb_ck with edges of about 250 ps, which moved the
  kit flip-flop's switching point. Fix: fb_ck edges of about 40 ps, as div16 gives them. The static
  error is now -7.5 ps.
- An earlier settling run held +110 ps. Cause: the pump's steering switches were both off for a
  moment in each cycle (see cp below). Fix in cp and pfd.
- A tank preset by .ic above vddh stopped the transient at the fast corner with "timestep too
  small" (seen in the doubler bench). Fix: every loop deck starts the tanks with a 4 mA, 100 ps
  current kick.
- The first free-running run found Kvco of 342 MHz/V at mid-rail with one varactor gate bias,
  above the 300 MHz/V budget. Fix in vco_bank (three varactor groups).
- The 20-cycle transistor run after a 100 ps step still drifted 21 ps over its last ten cycles
  at tt, and at slow the drift put out_ratio at 63.965. Fix: the whole-deck run is ten cycles
  started in lock with a 30 ps error, and lock_error comes from the 50-cycle settling run.
- The reference edges moved by up to 60 ps over the first cycles of every loop run. Cause:
  refbuf's input coupling settles with a time constant of about 38 ns from its operating point.
  Fix: each run presets that node from a short run of refbuf alone, which leaves 2 to 3 ps.
  At the slow corner 160 ns of that run still left ref_ck periods 0.56 ps off, past the bench's
  0.5 ps check, so the run is 240 ns long.
- The first error of the whole-deck run came out 9 ps off its intended 30 ps. Cause: the
  divider's first edge came one tank period later in one free run than in the other. Fix: the
  step is timed from the tank edges of the free runs.
- correction read 0 at slow in the ten-cycle whole-deck run. The run started with fb_ck 30 ps
  early, and the whole deck at slow settles with fb_ck about 25 ps early, so the error hardly
  moved (-26.7 to -26.1 ps) and vctrl moved +0.07 mV. Fix: the 30 ps step is taken with fb_ck
  late, about 55 ps from that offset.
- correction read 0 at tt after a 30 ps step. Cause: the test read vctrl at two instants, but
  vctrl carries about 9 mVpp of tank signal against a move of about 0.4 mV. Fix: vctrl is
  averaged over short windows, and the free run's own drift from the same preset is taken off.
- The model's step response ends near +1 ps while the settling run levels off at -5 to -6 ps,
  so model_error_pct reads 22.9% at tt and 20.6% at fast against 20%. In the cycles that count,
  that static offset alone is worth about 20%. Three attempts are recorded here. The row was
  open in signoff/pending until the static offset was measured with the real edges and given to
  the model (entries below):
  1. The model as first built, with the pump's measured up and down currents, reset pulse and
     leakage, gave 22.9% at tt and 20.6% at fast (loop bench).
  2. A detector skew, taken from the pump's net charge in each cycle with the reference and a
     feedback clock through 50 ohm nearly in phase at the lock point, came out at -1.9 ps at tt.
     It points the other way from the loop's offset, and model_error_pct rose to 28.4% at tt
     (35.5% against the whole-deck run), so it was taken out again.
  3. The tt settling run rerun at a 4 ps maximum step in place of 10 ps gave the same errors
     within 0.2 ps, so the offset is not numerical.
  The open-loop detector and the closed settling run differ in the shape of the fb_ck edge (a
  fitted source with tanh edges in the settling run) and in the ripple on vctrl. The entries
  below trace the offset to the fb_ck edge.
- The whole deck locked with fb_ck well early of ref_ck: the detector bench's zero net charge
  lay at -24.0 ps at tt, -39.9 ps at slow and -15.2 ps at fast (hand runs at the reset band). Cause: div16's output inverter
  gave fb_ck a 103 ps rise (10 to 90%) at tt against ref_ck's 81 ps, and the zero-charge point
  moves by about 0.37 ps for each ps of rise-time difference. Fix: div16's output stage is the
  kit's inv_1 and inv_4 that drive ref_ck in refbuf, with the same wire load. The offsets are
  now -14.7, -26.4 and -8.9 ps in the same hand runs, and -15.1, -24.6 and -7.7 ps at the
  loop's band in the CI run of f757a15. The rest belongs
  to pfd and cp: their up and down currents differ by 1.5 to 1.9% over a 262 to 367 ps reset
  pulse, which accounts for 4 to 7 ps of it.
- The settling run headed for -10 ps at tt while the detector bench and the whole deck locked at
  -15.1 ps. Cause: its fitted fb_ck source had a 67 ps tanh edge, fitted to the free runs'
  fb_ck, which has no PFD to drive, and an ideal source's edge is not an inverter's. With a
  72.6 ps edge it moved to about -12 ps in a 150-cycle hand run and was still drifting. Fix: the
  fitted divider drives div16's own output stage, with q4's edge from the free run, and the run
  checks that its fb_ck rises within 5% of the whole deck's. It then settles at -14.3 ps,
  0.9 ps from the offset, which is the slow mode's overshoot.
- model_agreement read 20.2% at tt with the static offset in the model. Cause: through div16's
  real output stage the settling run's first error came 3.8 ps past its intended step, while the
  model started at the intended step. Fix: the model is stepped to each run's own first error,
  which gave 10.96% against the same settling run.
- The model with the static offset settled 3.5 ps past it at tt (-18.6 against -15.1 ps).
  Cause: the model's own pump mismatch, reset pulse and leakage add an offset of their own, and
  the detector skew was added on top. Fix: the skew is t_static less the model detector's own
  offset at the trim in use.
- The whole-deck preset was about 4.6 mV low at tt. Cause: the free runs counted from 2 to 12 ns
  while the tank's amplitude and bias settle with about 11 ns, which holds the mean frequency
  about 1 MHz above the settled one. Fix: each free run's frequency is the end point of an
  exponential fit of its settling, and a third free run at the preset prints the deck's
  remaining error there (0.07 MHz at tt).
- The whole-deck run's transient stopped at tt with "timestep too small" at the VCO pair for
  three reference phases within 0.01 ps of the one that passed. Cause: the reference was a sine
  running from time 0, so its value at time 0 and refbuf's coupling-node preset entered the
  operating point. Near refbuf's threshold the homotopy took another path for a 0.02 ps shift and
  left the logic_ck divider in the other state (hand runs of the operating point at tt). Fix: the
  whole deck holds its reference at the sine's first peak or trough and lets it run from there,
  so every later edge falls where the running sine puts it and the operating point sees one of
  two levels far from the threshold. At the same phases the operating point then came out the
  same to within 1 uV. It still needs gmin stepping, and a few microvolts on the preset can send
  it to source stepping, but the solution does not move. The free runs keep the running sine,
  since their reference edges also time the settling run.
- The held reference first put ref_ck's edges 5 to 7 ps off at tt, decaying with the input
  coupling's 38 ns. Cause: refbuf's coupling node drifts by some 28 mV while the source is held,
  and an estimate of that drift from the steady state missed by about 2.6 mV. The node steps by
  about 1 mV when the operating point's clamp lets go and is pulled faster while held. Fix: three
  short runs of refbuf alone correct the preset until the node meets its steady state half a
  period after the hold. Later edges then lie within 0.13 ps of the steady state at three phases
  tried. At the deck's phase at tt, where the first edge comes a quarter period after a hold at
  the trough, that edge alone still comes 1.8 ps late in refbuf alone, although the node agrees
  within 0.04 mV.

- After the doubler's re-centring, the whole-deck run at tt no longer showed its correction:
  with a 10 ps step the phase error's largest distance from equilibrium in cycles 3 to 6 was
  10.3 ps against 10.3 ps at the first cycle (slow and fast still corrected). Cause: the deck's
  VCO runs about 0.3 MHz off the free runs' preset over its first tens of nanoseconds, which
  moves the phase by about 0.4 ps a cycle and ate the step's correction. A kick on the
  doubler's tank in every loop run gave a better preset but moved the model's error at slow
  from 18.8 to 24.5%, and the kick in the whole-deck run alone changed nothing. Fix: a 15 ps
  step, which reads 14.5, 13.1 and 10.2 ps against 15.2, 15.4 and 15.2 at tt, slow and fast,
  with out_ratio at 64.0069, 64.0071 and 64.0144 (hand runs of the loop bench).

## vco_core, vco_bank and coil

- Tank at 13.4 GHz on band 0 in the first run. The bank and pair parasitics give only about
  0.24 pF a side, against 1.42 pF a side needed with 1.2 nH at 5.45 GHz. Fix: a fixed 0.54 pF
  cap_cmim across the tank in vco_core.
- vddh current 3.5 mA at the fast corner with a 29:1 mirror. The mirror ran near weak inversion,
  so DIBL raised the copy by 20%. Fix: W/L 4 per finger at L = 1 um, and a 1.5 kohm rppd in the ib
  pin to keep the pin above 0.5 V.
- Base-collector forward bias of 0.86 V on band 0 at the fast corner with the bases at
  vddh - 0.15 V. Fix: bases at 0.87 vddh, and the mirror fix above.
- Band steps not binary: the MSB was worth 8.8 LSB, so the 7 to 8 step was 1.8%. Cause: the
  fixed parasitics of each bit's switch node weigh more in a small bit. Fix: the unit capacitor of
  each bit trimmed (5.72, 5.57, 5.49, 5.46 um).
- Kvco fell 40% from band 0 to band 15 (f cubed), so band 15 read 136 MHz/V at slow. Fix: a
  further varactor group switched onto vctrl by b3 and parked at vdd/2 otherwise.
- Local Kvco slope 77% to 123% of the chord with one gate bias. Cause: the MOS C-V curve is bell
  shaped around mid-rail. Fix: three varactor groups with gates at 0.55, 0.78 and 0.99 of vdd.
- Linearity read 13% off at slow with the chord fixed at 0.4 to 0.8 V. Cause: the gate ladder
  scales with vdd. Fix: the bench takes the chord between vdd/3 and 2vdd/3, as the pump trim's
  force levels do.
- The bench printed "no start-up" although the run had measured 2.1 ns. Cause: the result vector
  lived in the transient plot that `destroy` removed. Fix: results go to the const plot first.

- Bank Q at 5 GHz was 11.6 at tt (code 0, vctrl 0.55 V), 10.9 at slow and 11.5 at fast, so the
  loaded tank Q was about 5.4. Cause: 21 kohm rppd gate feeds, 0.5 um varactors whose RF model
  gives a Q near 5 through the C-V step, and band switches that set half the loss on band 15.
  Attempts in the bank bench at tt: ideal 100 Mohm feeds on the gates alone 14.4, and on the
  switch nodes too 16.1; 40 um rhigh (118 kohm) on every feed 15.7, 160 um rhigh 18.0 with 24 fF
  of its own; switches twice as wide 18.5; 0.25 um varactors at twice the width 25.5, and 37.3
  with twice the switches, but with a third less tuning swing; 0.18 um varactors 16; 0.25, 0.3
  and 0.35 um varactors refitted to the first bank's C(vctrl) 23.6, 25.0 and 24.3. More fingers at
  0.5 um lowered Q, since the kit's RF model raises the bulk resistance with the finger count.
  Fix: 0.3 um varactors, switches three times as wide (42 um a unit cell), 40 um rhigh on every
  gate and switch-node feed, unit capacitors 6.24 to 6.09 um, and the fixed tank capacitor
  17.43 um for the 86 fF that the bank gained. Q is now 27.5 (tt), 27.9 (slow), 26.9 (fast),
  worst on code 0 at 0.3 V. dbl_bank took the same changes at half its capacitance.
- With equal varactor groups on the old gate taps the new bank read Kvco linearity 14% at tt.
  Cause: the short varactors' C-V step is gentler, and its shape under full swing moves with
  temperature. Fix: gate taps at 0.54, 0.80 and 0.99 of vdd and refitted group widths.
- The smallest band step read 0.98% at tt after the refit. Fix: unit capacitors 3% larger.
- With its current from the bias block, the VCO at the fast corner put 1.63 V across the gate and
  drain of the open band switches on band 0 (VGD_MAX 1.6 V), 0.84 V forward across the pair's
  base-collector junctions, and read 11.5% Kvco linearity. The first bank in the same bench read
  1.70 V and 0.80 V. Cause: the bias block gives 15% more current at fast and 12% less at slow,
  the coil's Q moves the same way, and the fast swing was 2.2 times the slow one. Attempts at
  fast, band 0: a 6.4 um rppd under the tail copy 0.634 V and 1.545 V; bases 0.1 V lower as well
  0.535 V, but the slow swing on band 15 fell 14% as the mirror ran out of headroom; base coupling
  9 um 0.607 V with 12% less tail signal at slow; bases from a MOS Vgs multiplier fell at slow
  instead. Fix: the tail copy over about 90 ohm of rhigh, so the tail follows the diode's
  overdrive over the resistor (tail current 2.49, 2.85 and 2.55 mA at tt, slow and fast, was
  2.90, 2.59 and 3.43), a base divider four times stiffer near 0.82 vddh, and the top varactor
  groups made smaller (28.21 to 24.0 um and 2.64 to 1.0 um) for the smaller swing. Now 0.524 V,
  1.539 V and 6.0% at fast.

- The first drawing of the bank strapped each switch's two sides on stacked Metal2 to Metal5
  plates 0.6 um apart across the centre line, with Metal2 over every diffusion strip. Extraction
  put 110 fF between sp3 and sn3 (206 fF over the four bits), which sits in series between the
  unit capacitors of an open bit, so code 0 read 320.5 fF differential against the schematic's
  243.1 fF (tt, 0.3 V) and the span between codes 0 and 15 fell by 23%. Deleting those four
  capacitors from the extracted netlist gave 251.2 fF. Fix: Metal1 on the diffusions cut to the
  contact width, each side's Metal2 only over its own half of the fingers and collected at its
  own end, and the two sides' straps 3.6 um apart. 78 fF remain over the four bits, most of it
  Metal1 that must contact each strip along its width, and code 0 reads 282.2 fF.
- In the first drawing each bit's unit cells stood in a row of their own beside the switch, so
  the tank trunk crossed bit 3's switch-node plane (12.9 fF from tank_p to sp3, 40.2 fF on each
  tank side). Fix: a common-centroid array of the 15 cells in each half with the switch nodes
  routed in the channels between cells. The tank carries 30.2 fF a side (6.5 fF to sp3).
- The drawn bank broke two of the kit's rules that the sign-off's DRC does not flag. TM2.bR: the
  6 um TopMetal2 trunk strips, joined by the bar at their tops, faced each other 2.6 um apart
  over 57.9 um, where a line wider than 5 um needs 5 um of space beside a run of more than 50 um.
  LU.b: the middle of bit 3's 24.8 um switch diffusion lay 20.27 um from the ties above and below
  the switch, over the 20 um allowed. Fix: a 2.0 um TopMetal2 bridge across each gap in the
  channel between rows 0 and 1, cutting the runs to 16.6 and 39.3 um, and a substrate tie in the
  1.64 um gap between the switches of bits 2 and 3. A first bridge in the channel between rows 2
  and 3 left 0.88 um notches under TM2.b beside the bit 0 cell, whose TopVia2 metal stands 20 nm
  out of its strip. layout/check_rules.py now judges both rules on every drawing.

## doubler, dbl_bank and outdrv

- The first dbl_bank followed an assumed band plan, and the free-running doubler sat 92.5 MHz
  above twice the VCO at band 8. Fix: dbl_bank is the VCO bank scaled to half its capacitance
  (unit area x1.036, varactors x0.955, fixed cap 13.18 um), giving -10 to +14 MHz at tt.
- Lock range only +-150 MHz for the real 90 mV tail with a 0.8 mA injection pair against a
  1.8 mA oscillator. Fix: 1.0 mA against 1.6 mA, locking from -250 to +200 MHz.
- Slow corner: the doubler's emitters sat at 0.2 V and the outdrv tail at 0.15 V, because the
  bias levels were made as I*R from vddh. Fix: doubler bases from a 0.88 vddh divider, and outdrv
  rebias one Vbe above an rppd step with a wide l = 0.5 um mirror.
- The outdrv bench at slow drove a fixed 9.82 GHz stand-in while the doubler ran free at
  9.28 GHz. Fix: the bench measures the free-running frequency first and injects 20 MHz above it.
- ngspice took `(x < 0)` in a `let` as a file redirection. Fix: the phase is taken with ph() of a
  complex ratio.

- The first lock-range ramp fed the free-running copy of the doubler from the same bias outputs as
  the locked one, which halved both currents, and the copy stopped at slow. Fix: the copy has its
  own bias block.
- A ramp of the doubler bank's control alone never reached a lock edge, because the doubler stayed
  locked out to -330 MHz at tt while the control reaches only -195 to +106 MHz. Fix: the ramp runs
  with the doubler code offset by up to three steps from the band.
- The point where the first slip appears on a 10 ns ramp overstated the lock range by about 20%
  (a synthetic test read -308 MHz against 250 MHz), because the phase lags the ramp. Fix: the edge
  is the lock range that an injection-locked phase model needs to slip at the same moment. A 24 ns
  ramp gave 213.5 MHz against 205.8 MHz from the 10 ns ramp (tt, mid, upper side).
- The dbl_lock bench stopped at the ss, 1.14 V, 1.425 V, -40 C crossing with "the ramp ends at
  -211.7 MHz, no further out than its start at -214.3 MHz". Cause: with the code three steps off
  the band, the ramp began at the doubler's lock edge, so it slipped at once. Fix: such a ramp
  counts as not locked, and the next code nearer the band is tried (margin 0.45 there).
- The tail was to be re-centred at 2f0 with the floorplan's 18 fF, and a coil sweep on an earlier
  VCO core (87, 102, 108 and 110 mV at 2, 3, 4 and 5 nH, tt, band 8) was read as a tail that
  gains swing with the coil. On the present core the swing falls as the coil grows: 93.2, 77.2
  and 67.6 mV at 2, 3 and 5 nH (tt, band 6, vdd/2, hand runs of the dbl_lock bench's locked
  point on commit b35fc66 with the coil changed in a copy of the netlist). Cause: the tail is not
  a resonator at 2f0. The network alone (coil, source capacitor, mirror, wires and the doubler's
  input) resonates near 12.9 GHz and is inductive at 2f0, the emitter node with the pair peaks
  near 9.56 GHz through the tank's common mode, and the emitters drive it as a 2f0 source of
  about 81 mV behind 91 ohm (design review, finding K16). The 3 nH coil and its 30 um cap_cmim
  were kept, since the bands and the doubler are centred on them. 2 nH gives 21% more swing in
  less area but moves the VCO by -18 MHz.
- The free-running doubler ran below twice the VCO at every band, control voltage and corner,
  -78 to -34 MHz at tt, -102 to -68 MHz at slow and -76 to -18 MHz at fast (bands 0, 3, 7, 11
  and 15 at 0.3 V, vdd/2 and vdd - 0.3 V, code equal to the band), while the tail at slow fell
  from about 70 mV on band 0 to 37 mV on band 15. Cause: with every device at half the VCO bank's
  capacitance, the doubler's tank carried about 2 to 11 fF more than half the VCO's, least at
  fast and most at slow. A smaller fixed capacitor alone moves band 0 about 1.7 times as far as
  band 15, which narrows the error's spread over the bands below the 30 to 60 MHz between the
  corners, so no size left errors of both signs at every corner (11.99 um gave +12 to +43 MHz at
  tt, -28 to +10 MHz at slow and +21 to +53 MHz at fast). Fix: unit capacitors 2% under half the
  VCO bank's (4.37, 4.32 and 4.30 um), which tilt the error up by about 35 MHz from band 0 to
  band 15, and the fixed capacitor at 12.05 um. The error is now -8 to +46 MHz at tt, -34 to
  +7 MHz at slow and -4 to +65 MHz at fast. The worst share of the lock range, from ramps started
  well inside the lock, is 0.35 at fast on band 15 at 0.3 V (+65 against 183 MHz).

## vco_buf, div2, cml2cmos and div16

- div2's clock-pair tail squeezed to 0.16 V at tt. Cause: clock gates rebiased to vddh - 0.55 V.
  Fix: clock bias one replica Vgs above a resistor drop, and clock devices widened to 10 um. The
  tail is now 0.29 V at tt and 0.22 V at slow and -40 C.
- vco_buf's CML tail at 0.19 V when cold. Cause: a rebias level that does not follow Vbe. Fix:
  rebias from an HBT replica stack.
- cml2cmos did not swing rail to rail at ss, 1.14 V, -40 C. Fix: first inverters widened, then
  resized to 4/8, 4/8, 8/16 um with fan-out near one and a 215 fF coupling capacitor, after
  cml2cmos and div16 miscounted at 3 GHz (ratio 16.44).
- Operating points failed when cold in any deck with div16 ("timestep too small"). Cause: the TSPC
  stack nodes have no DC path while the counter's clock idles at mid-rail. Fix: `.option rshunt`
  (1e10 to 1e12 ohm) in those decks, a simulator option of at most 100 pA/V a node.
- The div16 bench read a short first period at slow. Cause: the converter's AC coupling settling,
  not a miscount. Fix: the bench measures from 10 ns.

## bias, refbuf, pfd, cp and lpf

- pfd reset pulse 430 to 780 ps. Cause: the kit flip-flop's clear path sat inside the reset loop.
  Fix: the outputs are gated by a delayed copy of the reset.
- pfd reset pulse too short to turn the pump fully on after speeding up the reset gate. Fix: four
  minimum inverters in the gating delay.
- cp steering gave -56 fC a cycle with aligned inputs (about 230 ps of static offset). Cause: the
  complementary switch drives crossed at mid-rail, both switches of a pair were off at once and
  the common nodes dipped. Fix: each pfd output has a pass-gate path and an inverter path, with
  skewed final drivers, now under 1 fC at tt.
- pfd charge gain near lock of 1.4 x Icp with two delay inverters. Cause: the reset overlap ended
  before the steering pairs had switched over. Fix: four inverters, 1.13 to 1.2 x Icp. The pump
  bench prints the gain for the model.
- cp leakage 157 nA at ff, 1.14 V, 125 C. Cause: the force pass gates saw 0.6 V towards the
  unpowered ladder. Fix: a T switch whose common node is held at the buffer voltage when idle.
- cp PMOS cascode gate at 0.12 V. Cause: its diode was far too weak for 18 uA. Fix: 4u/0.5u.
- After a supply ramp the pump's reference could stay at zero current until the loop closed.
  With bias_en raised 1 us after a 10 ns ramp, ib_cp was 0.0001 of its operating point 147 us
  later at slow and -40 C. A hand sweep of the same deck over the kit's five MOS corners, 1.14
  and 1.26 V and -40, 27 and 125 C found no start at ss and -40 C at both supplies, and starts
  only after 31 to 60 us at tt and sf at -40 C and at fs at 1.26 V and -40 C. At four other
  points (ff at 1.14 V and -40 C, fs at 1.14 V and -40 or 27 C, ss with bcs passives at 125 C)
  the transient stopped on "timestep too small" 1.6 to 49 us in, so they showed nothing.
  Cause: the cascode gate biases vcn, vcp and vbp feed each other, the reference input's own
  cascode is gated by vcn, and nothing but leakage lifts them from zero. Every bench that ran
  the pump started from an operating point, which lands on the working state. Fix: a kick
  into vcn, turned off by a third of a unit copy of the PMOS reference, and the supply-ramp
  bench cp_start with its rows at every corner and at -40 C, 1.14 V at tt and slow. The same
  sweep with the kick ran to its end at every point, each at 1.0000 of its operating point.
- The bias core did not start. Cause: a net-name typo left a drain unloaded. Fix: the net joined
  to the PMOS diode.
- The pump reference amplifier had a 20 mV offset. Fix: an NMOS pair at vdd/2 driving a PMOS
  common-source stage, loads sized for equal drain voltages.
- The HBT bias outputs moved 1.78x from -40 to 125 C with a pure rppd core. Fix: part of the core
  resistor in rsil, giving 0.90x to 1.18x at tt.
- The pump bench read currents 25% high. Cause: vctrl moved during the pulse on 1 pF. Fix: the
  bench holds vctrl with 1 nF and reads late in a 2.5 ns pulse.

- The bias bench's operating point failed at the ss, 1.14 V, 1.425 V, -40 C crossing with bias en
  low ("Transient op failed", NaN from the npn13G2 thermal node). Cause: npn13G2 diodes standing in
  for the blocks' mirror inputs carried no current, and the kit's VBIC model returns NaN there at
  ss with hbt wcs when cold. A 100 Mohm resistor across each did not help. Fix: NMOS diode loads,
  as in the blocks' own mirror inputs.
- The bias bench's leakage figure read ib_cp alone. Cause: a `let` holding a bare `>` wrote its
  result to a stray file. Fix: max() of the currents.
- The spur's charge readings disagreed from run to run at a 50 ps maximum step, and the secant
  search on the zero-charge phase failed. Fix: 20 ps.

## Behavioural stand-ins

- `ddt()` inside a B source stopped the run with "timestep too small", and an expression
  capacitor stalled the step near 1.4 fs. Fix: a fixed capacitor to a node driven at
  v(tank)(1 - C/2 pF).

## Blocks bench and model

- A band table taken by stepping vctrl through the force levels in one transient read Kvco 9 to
  17% low 1 ns after each step. Cause: the varactor gates sit behind about 20 kohm of rppd, so a
  vctrl step takes about 5 ns to settle at the tank. Fix: each band and level is its own 1.2 ns
  transient from a fresh operating point, with a 6 mA tank kick.
- Verilator 5.046 truncated a product of $realtime and a real to whole picoseconds. Fix: the
  model reads the time into a real variable first.
- Each `disable fork` made the next one slower, so long model runs slowed down. Fix: the divider
  and filter timers carry a generation count and ignore themselves once a newer one is set.

- The jitter budget's charge kicks left a phase shift with a part that grows with the square of
  the charge (10 fC against 5 fC moved the sensitivity's dc and quadrature terms by about
  1e11 rad/C at slow). Fix: two runs with kicks of opposite sign, whose difference cancels that
  part and any start-up drift.
- The kick deck's operating point failed with div16 on the converter, and .noise at the VCO's bias
  points failed to converge with the doubler on the tail. Fix: div16 replaced by 1 Mohm in the kick
  deck, as in the band sweep, and the doubler left off the .noise decks.

- When vctrl reached a rail the model set C1 to the rail too, which creates charge, so at slow
  one missing fb_ck edge in lock lost lock and restarted calibration. Fix: vctrl alone is
  clamped, C1 moves through R with its time constant, and the clamp holds only while the pump
  delivers more than R passes on.
- The phase monitor reported an unpaired reference edge in the same time step as the next
  edge's pair, and listeners saw only one, so missing_edges read 0 in every run where a cold
  start has about 175 with the loop open. Fix: an unpaired edge is reported half a period later.
- The filter's crossing solver replaced an exact Newton root with the bracket's midpoint, so
  rail hits came late and vctrl reached -0.136 V in the tt cold start. Fix: convergence is
  tested before the step.
- Releasing the clamp could loop for ever: the closed form at a segment's start rounded just
  past the rail it had left, found it again at once and hung. Fix: the rail search starts from
  the segment's own vctrl.
- The model set C1 to the force level at once, while on transistors at tt C1 was still 103 mV
  above mid when the loop closed after 64 cycles of mid force. Cause: the ladder was taken as a
  stiff source on both nodes, but it drives vctrl through 2.3 to 3.4 kohm at tt, and C1 follows
  through R with about 1.2 µs. Fix: the model drives vctrl through the measured source
  resistance and C1 follows through R, within 1.1 mV of the transistor run. The force switches
  measured about 1 kohm each near mid-supply, against the 300 ohm their comments gave.
- placement_5 kept band 8 once the force settled as the circuit does, and failed on a Kvco count
  that the case list took from band 7, although it accepts both. Fix: the case list gives a Kvco
  count for each band it accepts.

## Range bench

- Sixteen free-running doubler copies in one deck, one for each code, took 59 to 70 CPU-s for
  2 ns at tt, where one copy alone takes about 2.3 CPU-s. Cause: every copy's crossings set the
  time step for all of them. Fix: one deck a copy.
- The first ramps drove the VCO bank's control through 1 kohm with the loop filter left out, and
  the tail's 2f0 in the hold read 54.3 mV against 65.2 mV in the point run (tt, band 15,
  0.3 V). Cause: the filter's shunt capacitor grounds the tank's common mode through the
  varactors, and the tail follows it. Fix: the ramps keep the filter, preset, and drive it
  through 1 kohm.
- The direct check of the upper side at band 0 and vdd - 0.3 V ended locked at 144 MHz. Cause:
  the doubler's control has only 0.3 V left to rise there, and no code lies below 0. Fix: the
  second direct point is the vdd/2 point of largest tail.
- A straight scaling of the lock range by tail amplitude, from band 15 at 0.3 V to band 0 at
  vdd/2, read the lower side's range there 18% above the direct ramp at tt (247 against
  209 MHz, before the doubler's re-centring). On the present netlist it reads the upper side
  35% high at fast and the lower side 24% high at slow. Cause: the injection pair compresses
  its input, so the range grows more slowly than the tail. Fix: each side's range follows a
  power of the tail amplitude through the two direct points.
- After the doubler's re-centring the lower ramp at band 15 ended locked at tt (a lower bound
  of 128 MHz). Cause: near its edge the doubler's phase lags the ramp by 2 to 3 ns, and the
  ramp stopped 1 ns after its end. Fix: the controls stay 3 ns at their ends.
- Stepping vctrl through the four slope voltages in one run, to save CPU, left vctrl 3.7 mV
  short of its step 1 ns after it (tt, band 15, driven through 100 ohm). Cause: the varactors'
  gates sit behind rhigh feeds, so a fast step of the channel carries the gates with it and
  they relax back over many nanoseconds, and the tank does not show the static tuning curve
  meanwhile. Fix: none taken; each slope voltage and each free-running point has a run of its
  own from a preset filter.
- Slope runs read from 0.6 to 1.15 ns saw only four crossings at band 15 at slow, and the bench
  stopped. Read that early they also put the slope error at 7.3% at tt, against 6.6% from 1.0 ns
  and 6.2% over eight periods from 1.5 ns, which costs twice the CPU. Fix: 2 ns runs read from
  1.0 to 1.9 ns.

## Control logic

- Writing manual_band during the band search moved the band output while the search went on
  counting band 8 at each trial, and calibration ended in band_fail. Fix: manual_band and
  manual_trim are latched when calibration starts.
- The reference watchdog dropped lock 20 fb_ck cycles after the reference stopped, against the
  16 in the register description. Cause: the synchroniser, edge and flag registers add latency
  to the 16-cycle count. Fix: it counts 11, and lock falls after 15.

- STATUS.ref_lost read 0 after the reference stopped, because the sticky bit is set only on a
  logic_ck edge, and logic_ck had stopped with the reference. Fix: the register reads the sticky
  bit ORed with the watchdog flag synchronised into logic_ck.

- In lock the running count error was never re-zeroed, so three slips absorbed at any time apart
  dropped lock, and a detector on the error's change over a short span would have had a dead
  zone. Fix: loss is judged on the window errors summed over the last two and the last 256
  windows.
- With the long span in place, 130 slips 129 windows apart dropped lock at the 21st. Cause: when
  fb_ck sits on logic_ck's edge the sampled count can read one edge early or late at either end
  of a span, so two slips in one span can read -3. This is the detector's designed sensitivity,
  so the case spaces its slips one long span apart.
- On a restart from lock, band jumped to 8 one cycle before pfd_en fell, and BAND, CP_TRIM and
  DBL_OFFSET writes reached the outputs in lock. Fix: the outputs load only while the loop is
  open, and the three registers are taken at the next start.
- With the outputs held while the loop is closed, the trim found by calibration never reached
  the pump, because it was set on the same cycle that the close began. Fix: the code goes out
  as soon as the trim search ends, during the mid force.
- With the band-check fault planted, the cold start never locked, and the logic bench's slip mode
  waited for a lock window until the model's time limit, so the bench stopped with an error and
  the fault read no value (CI of 858ce6c). Fix: without lock the slip mode skips its slips, and
  the case fails on lock_before.
