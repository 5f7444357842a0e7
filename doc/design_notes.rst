Design notes
============

Each entry is a failure met while the first-cut circuit was built, with its cause and the fix
that went into the design or the testbench. Figures are from ngspice runs of the schematic.

Amplifier
---------

Attenuator shunts loaded the tank
  With the shunt switches on the tank side of the series switches, the 2 pF input coupling
  capacitor and the on shunt switch hung across the L1 tank in high gain, and HG S21 fell from
  26.8 dB to 13 dB. The shunts now sit on the pi side of the series switches, so the tank sees
  only the off capacitance of one series switch.

Stage-1 tank gain far too high
  L1 alone, resonating with the device and stage-2 capacitance, needed 12 nH and gave 35.7 dB
  with a tank Q near 10. L1 is now 4 nH with a 0.70 pF cap_cmim across it and a 300 ohm rsil in
  parallel, so the loaded Q is near 3. The explicit capacitor also makes the tuning less
  dependent on device capacitance over the corners.

Gain step above 20 dB
  The low-gain path cannot deliver more than about 5 dB, because it loads the tank and the
  stage-2 load resistor stays across RFOUT. With a 10 ohm stage-2 emitter resistor the step was
  21 to 24 dB. The emitter resistor is now 20 ohm and its replica in lna_bias 800 ohm, which gives
  a step of 16.7 to 18.1 dB over the corners.

Operating point did not converge
  The operating point of the rf deck failed with "temperature limiting function received NaN"
  and a singular matrix at the base-emitter clamp diode QD. The diode carries no current in
  normal operation, and the self-heating network of a zero-current HBT misbehaves in gmin
  stepping. A 1e12 ohm rshunt on every node (spice options in signoff/lna.toml) lets gmin
  stepping finish. Its noise and loading are negligible.

Helper transistors at 1.93 V during power-up
  When IREF arrived, the helper supply PMOS came up at once and put VDD less one Vbe on the
  helper collectors while VB1 and VB2 were still near 0 V: 1.93 V Vce at 2.625 V. The helper
  supplies now turn on through a 0.5 us RC on their gates, and the stage-2 helper gets its own
  RC at every stage-2 turn-on. The worst helper Vce is now 1.10 V. Stage 2 now takes about
  0.8 us to reach 90 % of its current after S2_ON rises (t_stage2_on_ns in the bias bench, 770 ns
  at tt), against about 0.2 us before, so the mode sequencer must wait that long before it drops
  the bypass.

Q2 and Q3 over 1.5 V with the largest low-gain input
  At -10 dBm in low gain the stage-1 tank swung 0.84 V peak, because the low-gain path has about
  10 dB of loss after the tank. Q2 reached 1.46 V and Q3, off in low gain, 1.90 V: the tank swing
  coupled through Q3's Cbc pumped its collector node up, since Q4 on its bleed current can only
  pull that node up. The largest low-gain input is now stated as -15 dBm, the stage-1 drop
  resistor is 200 ohm (0.5 V), and a 0.5 pF capacitor holds the stage-2 cascode node. The worst
  Vce with both largest inputs is 1.43 V (fast corner).

Powerup transient stalled at the mode change at 105 C
  With gear integration the powerup deck stopped with "timestep too small" in Q1 when the
  bypass switched on at the slow corner. Trapezoidal integration, set in that deck alone, runs
  through. Gear with a shorter maximum step did not.

Low-gain path for strong signals
  In the first design the off stage-2 cascode held the whole supply in LG and the output swing
  added to Q4, so the largest LG input was -15 dBm. lna_atten now holds a 240 um hv NMOS (MS2)
  between stage 2's output and the 8 pF output coupling that both paths share. It closes in HG
  and opens in LG, so the off cascode sees only DC. Every switch channel sits at HOLD, a third of
  BYP_ON from an rppd divider with 10 pF to VSS: 0.83 V in LG at 2.5 V, so the LG swing no longer
  forward-biases a channel, and 0 V in HG, so MS2 gets the full gate drive. The pi shunt arms,
  about 290 ohm and 220 ohm, return to HOLD, and the series arm is about 15 ohm. The trial
  figures of the next entry are from `signoff sim` runs of the rf bench on the extracted leaves
  with lna_atten, lna_gain_drv and lna_clamp from their schematics, at commit ccc0d4e plus this
  change, before stage 1 was resized.

Output switch cost 1.3 dB of HG S21
  With MS2 driven straight from BYP_ONB, HG S21 at tt fell from 20.73 dB to 19.26 dB. An ideal
  7 ohm resistor in its place cost only 0.58 dB, so most of the loss was the channel's
  capacitance to a gate held at RF ground by the driver. Widening MS2 to 480 um gave back only
  0.1 dB. A 20 kohm rppd now feeds the gate, which then follows the channel at RF, and HG S21 is
  19.69 dB at tt and 16.76 dB at slow. HG NF moved by 0.004 dB. The trial runs used a copy of
  the rf deck, run by hand at tt with lna_atten written as a SPICE subcircuit.

LG S21 follows stage 1 over the corners
  The pi arms are a few hundred ohms, so switch Ron no longer sets the LG gain alone, but LG
  S21 still spans 4.3 dB over the corners on the resized stage 1 (0.42 dB at slow to 4.75 dB at
  fast, rf bench, four corners, 07:01 UTC). Most of the spread is stage 1, which both modes
  share: HG S21 spans 3.4 dB and the gain step only 1.1 dB. The tank pull, an rsil like the
  pi arms and RPAR, moves LG S21 by the same 1.03 to 1.10 dB at every corner, so the span stays
  4.2 dB. Holding LG S21 within 1.5 dB would take a pi that cancels stage 1's own spread, which
  a passive pi can't do, so the pi is set for the gain step instead. Raising HOLD from a quarter
  to a third of BYP_ON, so that no channel is forward-biased at the largest LG input, cost
  0.75 dB of LG S21 at tt and 1.5 dB at slow, where the gate drive is lowest, and the shunt arms
  were then lengthened by 5 um each to centre the step again.

LG S21 spread set by the series switches
  The entry above puts the spread on stage 1, but the series switches MSIN and MSOUT set most of
  it. An 80 um switch with its channel at HOLD reads 77 ohm at slow, 42 ohm at tt, 43 ohm at
  cold and 25 ohm at fast (one-device DC runs at each corner's BYP_ON and HOLD levels), because
  at slow the gate drive is lowest (BYP_ON 2.23 V, HOLD 0.75 V) and the channel sits 0.75 V
  above the body. On a cut-down copy of the rf deck (HG and LG S-parameters at 2.44 GHz only,
  the same netlists, which reproduces the rf bench's figures), ideal 2 ohm resistors in place of
  both switches leave LG S21 spanning 1.2 dB, while pi shunts of about 150 and 110 ohm with the
  80 um switches still span 4.0 dB and put the gain step at 19.7 to 20.5 dB.

Wider series switches and low rsil pi shunts (LG spread, second design)
  MSIN at 240 um and MSOUT at 640 um cut their on-resistance by 3 and 8 times, and pi shunts of
  about 100 ohm (RSHIN) and 50 ohm (RSHOUT) restore the gain step. The shunts' rsil rises by
  about 40 % at slow and offsets the switches' remaining rise there. The rf bench (`signoff sim`,
  four corners, extracted leaves with lna_atten from its schematic, 2026-12-21 15:46 UTC) reads
  LG S21 of 1.33, 0.05, 1.32 and 1.23 dB at tt, slow, fast and cold, a span of 1.28 dB, which
  meets the 1.5 dB aim, with the step 16.0 to 19.0 dB, LG S11 at most -12.83 dB and K and mu
  above 1 (LG mu 1.027 at fast). The wider switches' off capacitance costs HG S21 0.8 dB at tt
  and 1.08 dB at slow (16.06 dB, against the 17 dB aim), HG NF rises by at most 0.022 dB and LG
  NF at slow from 4.81 to 4.96 dB. The design was not kept, because it gives up the HG S21 aim.

Wider series switches alone (LG spread, third design)
  The same wide switches with the original shunts (about 290 and 220 ohm) and a series rsil arm
  of about 93 ohm to keep the step read LG S21 of 2.24, 0.56, 2.79 and 2.39 dB (span 2.23 dB,
  rf bench, 15:52 UTC), with the step 15.5 to 17.5 dB and every row met. HG S21 is again
  16.05 dB at slow. A series arm adds loss at slow, where the shunts of the second design
  offset it. Not kept, for the same reason. rppd arms were not tried, because rppd's temperature
  coefficient (+170 ppm/K) is far below rsil's (+3100 ppm/K) and would offset less than the rsil
  in place, and a switched feedback resistor around stage 1 was estimated at about 1 dB less
  spread at best, with LG S11 capping its loop gain.

Results with the output switch and the tank pull
  rf bench, `signoff sim` at the four corners on the extracted leaves (Q1 of eight devices)
  with lna_atten, lna_gain_drv and lna_clamp from their schematics, 21 Dec 2026 07:19 UTC, with
  the tank pull of the entry "Tank pull in low gain" below. K and mu are the least from 0.1 to
  20 GHz.

  ====== ====== ====== ====== ====== ====== ====== ====== ===== ===== ===== =====
  Corner HG S21 LG S21 Step   HG S11 LG S11 HG NF  LG NF  HG mu LG mu Both  Both
                                                                            K     mu
  ====== ====== ====== ====== ====== ====== ====== ====== ===== ===== ===== =====
  tt     19.11  2.31   16.79  -22.03 -23.33 2.195  3.21   1.027 1.103 309   1.103
  slow   16.66  -0.62  17.29  -12.62 -12.92 3.115  4.77   1.039 1.149 345   1.149
  fast   20.15  3.61   16.54  -14.11 -13.62 1.582  2.33   1.019 1.064 344   1.063
  cold   19.93  2.47   17.46  -15.25 -15.74 1.846  2.71   1.028 1.115 342   1.115
  ====== ====== ====== ====== ====== ====== ====== ====== ===== ===== ===== =====

  S21, S11 and NF are in dB. HG K is at least 97 and LG K at least 553 at every corner. The
  same bench without the pull (07:01 UTC) read HG S21 of 19.19, 16.83, 20.19 and 20.03 dB, LG
  S21 of 3.37, 0.42, 4.75 and 3.52 dB, HG NF of 2.193, 3.109, 1.582 and 1.845 dB, and a gain
  step of 15.44 to 16.51 dB (tt, slow, fast, cold). The pull costs 0.04 to 0.16 dB of HG S21
  and at most 0.007 dB of HG NF. HG S21 at slow stays below the 17 dB aim, with or without it.

  With the planted fault atten_s2_gate on a copy of this tree, the rf bench at tt reads
  -1.53 dB of HG S21 and a gain step of -1.54 dB (07:17 UTC). The model bench and the rf
  mismatch samples were not rerun with the pull.

Stage 1 starved after a burst that stopped at full level
  With the LG burst of the powerup bench stepped up to -2 dBm and stopped at once, Q2 reached
  2.03 V at tt and 2.05 V at cold (2.625 V) 6 ns after the burst ended, and QUP1 1.51 V during
  it. The strong input rectifies in Q1's base-emitter junction and pulls its base below its
  bias, so after the burst Q1 carries almost no current until the base feed recharges it. The
  tank then rises towards VDD while Q2's emitter stays low. Stepping the burst back down does
  not cure it, which the runs below repeat on the resized stage 1.

Largest LG input on the resized stage 1
  Q1 of eight devices at 3.9 mA, RPAR 140 ohm and RDROP 125 ohm were run with the LG burst
  stepped through -15, -10, -5, -10 and -15 dBm in levels of 25 ns (powerup bench with the same
  stimulus as the committed one, `signoff sim` at 2.625 V, extracted leaves with lna_atten,
  lna_gain_drv and lna_clamp from their schematics, commit 2c8f7c6, 21 Dec 2026 06:51 UTC).
  The largest Vce was 1.833 V at tt, 1.787 V at fast and 1.770 V at cold, each on Q2 of
  stage 1, 3 ns after the step from -5 to -10 dBm. During the -5 dBm level Q2 already read
  1.59 V at tt, 1.53 V at fast and 1.49 V at cold, and QUP1 read 1.449 V, 1.469 V and 1.449 V.
  So Q2 sets the LG level on this stage 1, between -10 dBm, which the committed bench held on
  the earlier stage 1, and -5 dBm. The -10 dBm burst was not rerun on this stage 1 before the
  change below.

Tank pull in low gain
  lna_atten now holds a pull from the tank (its IN) to VSS: RPULL, a 48 um rsil of about
  345 ohm, in series with MPULL, a 40 um hv NMOS whose gate BYP_ON drives through 20 kohm of
  rppd, as for MS2. It was sized by hand to draw about 3.5 mA through RDROP in LG, which
  lowers the tank by about 0.45 V, and to hold the tank near 2.0 V instead of VDD while Q1
  starves after a burst (no run printed the tank voltage). It also de-Qs the tank, which costs
  about 1 dB of LG S21, so the gain step rises by the same amount and stays inside 14 to 20 dB
  without a change to the pi.

  The first attempt drove MPULL's gate straight from BYP_ON. On a hand-run copy of the
  powerup deck with that lna_atten in its cells (2.625 V, same burst) it read 1.448 V at tt, on
  QUP1 during the -5 dBm level, with Q2 at 1.36 V. At fast the run stopped at 31.3 us with
  "timestep too small" in the stage-2 helper QHELP2, as the reference arrives and before any
  burst. Its cause was not traced. The cold run was stopped unfinished when the second
  attempt started. The rf bench
  at the four corners (06:56 UTC) read HG S21 0.05 to 0.18 dB below the design without the
  pull, HG NF 0.001 to 0.007 dB higher, and LG S21 1.03 to 1.10 dB lower.

  The second attempt adds the 20 kohm gate feed, so the gate follows the channel at RF. The
  powerup bench as committed, with the LG burst topping at -5 dBm, reads the figures below (`signoff sim`, four corners, 2.625 V, extracted leaves with
  lna_atten, lna_gain_drv and lna_clamp from their schematics, 21 Dec 2026 07:17 UTC).

  ====== ====== ========== ====== ====== ====== ======
  Corner Vce    Set by     Q2     Q1     Q3     Q4
  ====== ====== ========== ====== ====== ====== ======
  tt     1.448  QUP1       1.359  1.329  1.416  1.374
  slow   1.439  QUP1       1.277  1.350  1.420  1.409
  fast   1.467  QUP1       1.323  1.309  1.406  1.366
  cold   1.448  QUP1       1.360  1.317  1.405  1.376
  ====== ====== ========== ====== ====== ====== ======

  Vce is the largest of every npn13G2 over the whole run, in volts. QUP1 now sets the LG level
  during the -5 dBm level, with 0.03 V to spare at fast, and Q2 stays below 1.37 V. The
  stage-2 current when BYP_EN falls reads 99.4 to 99.7 % on the same runs. The ESD stack is fixed by the specification, so QUP1's 1.50 V near 0 dBm, measured on the
  earlier stage 1, bounds the LG input however the tank is held. Four mismatch samples of the
  powerup bench at tt (`signoff sim --samples 5`, 2.625 V, 07:36 UTC) read 1.442 to 1.447 V,
  each on QUP1. The fifth sample was stopped unfinished, and the model bench (LG IIP3 and
  P1dB) was not run with the pull.

Bias
----

Reference device over 1.5 V
  With a beta helper the reference collector sat at two Vbe, about 1.7 V at -40 C. A
  diode-connected npn13G2 (QSHIFT) takes one Vbe off, so the reference sees about 0.8 V.

Helper over 1.5 V in steady state
  With its collector at VDD the helper saw about 1.9 V, and with IREF absent its collector
  floated to VDD. A diode (QDROP) now feeds it from a supply mirrored off IREF, and a weak
  pull-down holds the collector low when IREF is absent.

Helper loop rang
  With 2 pF on VB1 the helper loop rang near 7 MHz and decayed slowly. A 0.15 pF Miller
  capacitor from FEED to BASE sets its dominant pole.

Replica resistor material
  rhigh drifts -2300 ppm/K against rppd's +170 ppm/K, which would move Ic1 by a large factor at
  cold. Both replica resistors are rppd, like the base resistors they copy.

One diode in the cascode divider was not enough
  Through the divider, one diode tracks only about a third of the Vbe drift. Two diodes make
  VCAS fall about 1.3 mV/K, which keeps every cascode inside the Vce window on bleed current
  alone at both temperature ends.

Start-up stall at IREF turn-on at 105 C
  The helper saturated and ngspice stopped. The helper supply PMOS is 80/0.5 um and each FEED
  node has 1 pF.

Stall during a supply ramp with IREF absent
  At the slow corner the reference devices carry only leakage during the ramp, and their
  self-heating stalled the run. Self-heating is off (selft=0) in the eight reference-chain
  devices, which dissipate under 0.1 mW; it moves Ic1 by 0.07 %.

ESD and clamp
-------------

ESD array sized against its capacitance
  The first array had 17 devices of Nx = 10 per diode, sized to keep the pulse current within
  the model's stated 3 mA per Nx, and added 581 fF at tt and 686 fF at slow. The pad peak has
  room to spare, so the array was traded against the capacitance it adds. Each case below is
  the schematic (before the bus resistances and with Le at 0.37 nH) with lna_esd changed to N
  devices per diode, run with the esd_cap, pulse_ps,
  pulse_nd and rf decks of signoff sim (the pulse figures at cold, the worst corner for every
  case). Lb was re-tuned for each case to the value that gives the best worst-case S11 over
  slow and fast, in 0.2 nH steps. In arrangement B the pad-side up device has its collector on
  up_mid instead of the pad, which keeps its collector-substrate capacitance off the pad.

  .. list-table::
     :header-rows: 1

     * - Devices per diode
       - Pad-side up device
       - Added C, tt / slow (fF)
       - Pad peak, PS / ND (V)
       - Ib1, PS (mA)
       - Lb (nH)
       - HG NF, tt / slow (dB)
     * - 4
       - A
       - 141 / 166
       - 4.12 / 4.10
       - 1.38
       -
       - not tuned, over 4.0 V
     * - 5
       - A
       - 175 / 206
       - 3.93 / 3.92
       - 1.37
       - 9.4
       - 2.38 / 3.39
     * - 6
       - A
       - 209 / 246
       - 3.79 / 3.78
       - 1.37
       - 9.4
       - 2.39 / 3.40
     * - 6
       - B
       - 196 / 225
       - 4.06 / 3.79
       - 1.37
       - 9.4
       - 2.36 / 3.36
     * - 8
       - A
       - 277 / 326
       - 3.62 / 3.61
       - 1.35
       - 9.6
       - 2.44 / 3.48
     * - 8
       - B
       - 258 / 296
       - 3.84 / 3.61
       - 1.36
       - 9.6
       - 2.40 / 3.41
     * - 10
       - A
       - 344 / 406
       - 3.52 / 3.51
       - 1.36
       - 9.8
       - 2.50 / 3.56
     * - 12
       - A
       - 412 / 486
       - 3.47 / 3.45
       - 1.35
       - 10.0
       - 2.57 / 3.65
     * - 17
       - A
       - 581 / 686
       - 3.45 / 3.40
       - 1.34
       - 10.25
       - 2.71 / 3.86

  Arrangement B saves about 7 % of the capacitance but raises the PS peak by 0.1 to 0.25 V,
  because the collector no longer carries part of the current. Six devices per diode in
  arrangement A were chosen, with Lb = 9.5 nH. Five devices give 0.015 dB less NF at tt, which
  is less than one 0.2 nH step of Lb moves it, and leave only 0.07 V below 4.0 V at cold against
  0.21 V for six. At 0.52 A the chosen array carries 8.7 mA per Nx, about three times the
  model's stated range, so the pulse figures are compact-model estimates.

Three-inverter trigger chain
  VDD overshot to 3.4 to 3.7 V about 1 ns into the pulse, because the buffers' PMOS gates
  followed VDD through their own capacitance and the chain started in the wrong state. One
  inverter, whose PMOS gate sits on the node held down by the RC capacitor, brought the overshoot
  to 1.4 to 1.8 V on the clamp alone.

Ramp current 12.6 uA at slow
  The inverter's gate capacitance stretched the time constant to 1.7 us, and the 0.4 V lag on a
  10 us ramp turned the PMOS on weakly. R, C and the inverter were resized (90 kohm, 6.7 pF,
  500 um and 2000 um), and the ramp current is 4.6 to 6.6 uA.

Ramped supplies at 105 C stalled
  A supply ramp at 105 C stopped with "timestep too small" near VDD = 1.15 V in an HBT that
  changed from run to run. The leak deck therefore starts from the operating point with steady
  supplies.

Default gmin inflated the leakage
  With the default gmin the ESD network read 64 pA at 105 C instead of 20 pA. The leak deck sets
  gmin = 1e-15.

Measurement code
----------------

Nested max() hung ngspice
  The powerup deck first took the largest Vce as one nested expression of 21 max() calls, and
  ngspice's control-language parser took longer than 30 s on it. The deck now folds the maxima
  one at a time.


Wide sweep ended short of 20 GHz
  ``sp dec 40 0.1G 20G`` stops on its last grid point, 19.95 GHz, and the post script accepted a
  sweep that ended within one grid step of 20 GHz. The sweep now starts at 94.63 MHz, which is
  20 GHz / 10^(93/40), so that its last point is exactly 20 GHz, and rf.py requires it.

Base current read 3e-5 mA on the probe change
  The pulse decks first sourced an ngspice script holding a ``save`` of Q1's base currents. The
  save never reached the transient, and the deck read the devices' last values instead of the
  waveform. The script now sets a list variable, and the deck saves ``$ib1_sum_list`` itself.

Crossing figures mixed two versions of the design
  The first crossing run went on while design/lna.spice and the decks were being changed, so its
  figures came from two versions. tb/crossings/run.py now stops with an error when design/, tb/
  or build/netlist/ change during a run, and the recorded run was made on a clean commit.

Resistor noise read zero
  The first noise deck drove the resistor from a voltage source, which shorts its noise. The
  decks drive it from a current source.

ac lin 2 dropped the 2.44 GHz point
  ngspice 45 drops the last point of ``ac lin 2 1Meg 2.44G``. The decks use three points.

Datasheet called the wired leaves schematic
  The first datasheet built from the CI run of bc73f1a labelled every row "schematic lna_esd,
  lna_stage1, lna_stage2". A cell of the project's own extraction is headed "extracted by the
  project" in the run's cells.spice and repeats its own title line below, and the generator's
  pattern took one word after "by" and then read the repeated title as a schematic cell. It now
  takes the whole phrase and counts a cell as extracted when either line says so, with a test.

Crossing check refused the product's benches
  tb/crossings/run.py compared the whole bench list of signoff/lna.toml with its own, so the
  model, logic, flow, twotone and mode benches added since the last crossing run stopped it
  before any run. It now compares only the benches that the crossings run, and also the [[cell]]
  entries, so the crossings simulate the same extractions as CI.

Gain controller
---------------

Counter counted twice as fast under d_cosim
  In the first powerup run with the controller in the loop, BYP_EN fell 1.44 us after reset
  instead of 3.0 us. The clock's adc_bridge had separate low and high thresholds, so each edge
  passed through X, and Verilog takes 0 to X and X to 1 as two rising edges. The input bridges
  now have one threshold at half the logic supply.

Reset released before the reference
  With RST_N released 1 us after VDDD, as first planned, BYP_EN fell at 14 us while IREF was
  still absent, so stage 2 was at 0 % of its current when the bypass went off. Neither stage
  carries current before IREF, so no signal is lost, but the sequence then does not wait for
  stage 2. The powerup bench releases RST_N 1 us after IREF is up, and the datasheet asks for
  the same. Stage 2 is then at 99 % of its current or more at every fall of BYP_EN (tt and
  cold, schematic runs with signoff sim).

Mode-change runs took an hour a corner and stopped at S2_EN
  The first mode bench held a tone for 10.5 us with reltol 1e-4. It ran at about 10 ms of CPU a
  time point, mostly in the transistor models, and stopped after 40 minutes with "timestep too
  small" in the stage-2 helper when S2_EN rose under the tone. Each change is now its own
  run with the tone only around it, at reltol 1e-3, and the 16 MHz clock is a sine, because the
  corners of a pulse clock set two breakpoints an edge and doubled the time points.

Stage 2 on while a blocker was present
  The controller passed through both enables high on every change from HG to LG (8 cycles), on
  a reset and after every reset release, which is when a blocker is likely. With both enables
  high and -5 dBm held at 2.625 V, Q4 read 1.573 V at tt, 1.674 V at fast and 1.606 V at cold:
  stage 2 runs while MS2 holds it off RFOUT, and its 125 ohm load lets the tank swing saturate
  it. lna_gain_ctrl now never turns stage 2 on while LG is the target. Reset holds LG with READY
  high, the synchroniser reads LG in reset, HG to LG drops S2_EN on the edge on which BYP_EN
  rises, and a request for LG during the 48-cycle count drops S2_EN at once. The logic
  testbench asserts S2_EN low whenever LG is the target and takes every change and a reset in
  each state (0 failures, 0 unknowns, make logic).

Power grid failed after the controller shrank
  With the new sequence the controller is 851 um2 of cells, and at 30 % utilisation its core was
  too narrow for the kit's TopMetal1 straps: the flow stopped at floorplan with PDN-0185. The
  core utilisation is now 25 %. make flow (NUM_CORES=2) then reports no violations, 49.08 ns of
  setup slack and 0.126 ns of hold slack.

Mode change with the new sequence
  In the mode-change record (make mode, build/signoff/lna.mode, 2026-12-21 12:54 to 14:07 UTC)
  a reset in LG shows no dip (at most 0.03 dB). Each change shows a notch 0.8 to 2.9 ns long
  where the paths swap, 4.6 to 11.8 dB deep from HG to LG and 6.6 to 19.5 dB deep from LG to HG,
  because the fading signal of one path and the rising signal of the other, about 150 degrees
  apart, cancel. While both enables are high the LG output sits 0.5 to 0.8 dB below its level
  (1.1 to 1.4 dB at slow). The HG-to-LG scenario changes gain at 4.4 us, because after a reset
  the controller now reaches HG only at 3.64 us.

Flow crashed when it counted fanout violations
  The first figures script of the controller's flow stopped with signal 11 in OpenROAD's
  max_fanout_violation_count. The count works once a fanout check has run, so flow/figures.tcl
  reports the slew, capacitance and fanout violators before it counts them.

Power grid failed at 50 % utilisation
  With CORE_UTILIZATION at 50 the controller's core was too narrow for the platform's
  TopMetal1 straps, and the power grid step failed. The core stays at 30 % (96.9 um square die).

Strong inputs
-------------

Strong inputs are checked by tb/strong.sp, a short deck for each case that starts from the
operating point of one state at 2.625 V. A 2.44 GHz tone is ramped in over 4 ns, each state is
held 60 ns under it, the tone stops at once on a whole cycle, and the recovery is followed for
150 ns. The enables reach the amplifier through sg13g2_buf_1 cells, with the edges that
lna_gain_ctrl gives them. Each case is a gating row of abs(Vce) at most 1.5 V over every npn13G2
at the four corners, and the low-gain case also runs five mismatch samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Case
     - Level
     - tt
     - slow
     - fast
     - cold
   * - vce_strong_hg
     - HG, a blocker before the controller reacts
     - -5 dBm
     - 1.447 V
     - 1.446 V
     - 1.452 V
     - 1.452 V (QUP2)
   * - vce_strong_hg_at_minus10
     - HG, where the VCAS1 clamp barely conducts
     - -10 dBm
     - 1.410 V
     - 1.411 V
     - 1.412 V
     - 1.413 V (QUP2)
   * - vce_strong_hg_to_lg_at_minus5
     - HG, then S2_EN falls on the edge on which BYP_EN rises
     - -5 dBm
     - 1.447 V
     - 1.446 V
     - 1.452 V
     - 1.453 V (Q4)
   * - vce_strong_hg_to_lg
     - as above
     - -20 dBm
     - 1.379 V
     - 1.380 V
     - 1.380 V
     - 1.380 V (QUP2)
   * - vce_strong_lg
     - LG, the state that a reset holds
     - -5 dBm
     - 1.447 V
     - 1.446 V
     - 1.453 V
     - 1.451 V (QUP2)
   * - vce_strong_both_to_hg_at_minus5
     - both enables high, then BYP_EN falls
     - -5 dBm
     - 1.447 V
     - 1.445 V
     - 1.453 V
     - 1.451 V (QUP2)
   * - vce_strong_both_to_hg
     - as above
     - -15 dBm
     - 1.390 V
     - 1.390 V
     - 1.392 V
     - 1.391 V (QUP2)
   * - vce_strong_lg_to_both
     - LG, then S2_EN rises
     - -15 dBm
     - 1.390 V
     - 1.449 V (Q3)
     - 1.392 V
     - 1.391 V

Over five mismatch samples at tt the LG case reads 1.447 to 1.453 V. The figures are from
the CI run of .ci/run on a clean clone of commit 273552b (2026-12-22, started 20:58 UTC), on
the extracted leaves with their wiring and lna_atten, lna_gain_drv and lna_clamp from their
schematics. QUP2, the up-stack diode next to VDD, sets most figures at -5 dBm, about
5 ns into the tone. Q4 sets the change to LG at cold, where VCAS2 recovers from the blocker
while stage 2's collector rises to VDD, and Q3 the rise of S2_EN at slow, where the VCAS2 clamp,
switched on with stage 2, lifts VCAS2 at 105 C. The figures of the design before the stiff
cascode dividers, the stage-2 termination and the counted cascode-base wiring are in the README
of commit e21393c.

Sign-off time
  The CI run of 273552b took 18 min 37 s on 8 cores with nothing else running, with the spec
  check at 864 s, the planted faults at 200 s and the 37 strong-input runs at 5280 s of one
  thread each, without KLU. Its strong-input runs took 72 to 259 s at tt, against 149 to 332 s
  in the run of 94f073c with KLU; the cases and the circuit differ too, and the cause of the
  difference was not traced.

  The CI run of 94f073c took 27 min 20 s on 8 cores with nothing else running, with the spec
  check at 1211 s, the planted faults at 334 s and the 25 strong-input runs at 5890 s of one
  thread each. The one before it, at cd4432b without KLU in the strong deck and with the ac run
  in the rf deck, took 32 min. The figures and the table below are those of e33b464.

  The CI run of e33b464 took 22 min 50 s on 8 cores with nothing else running. The checks of
  signoff/lna.toml took 923 s (spec) and 371 s (faults), and signoff/lna_core.toml, which now
  runs beside it, took about 40 s. The runs of each bench in the spec check, with their
  seconds of one thread each:

  ========== ==== ======= =============
  Bench      Runs Seconds Longest run
  ========== ==== ======= =============
  strong     21   4739    359 (case 3, fast)
  rf         14   794     127 (slow)
  powerup    9    381     49
  pulse_ps   4    146     38
  pulse_nd   4    126     34
  power      1    77      77
  leak       4    11      3
  esd_cap    4    2       under 1
  clamp_ramp 4    1       under 1
  ========== ==== ======= =============

  The model, logic and flow commands ran beside these and are not in the table. The faults
  check reruns the rows of the six planted faults on patched copies, and signoff gives each
  fault an equal share of the cores, so the model bench under the gain-driver fault runs its
  four corners two at a time and sets most of the 371 s. A first run with a 100 ns hold and a
  200 ns watch took 34.7 minutes (spec 1509 s with strong at 8268 s), and one with the 60 ns
  hold took 29.3 minutes while two other simulations shared the machine.

Powerup held the CI run past 30 minutes
  The powerup bench stepped a strong burst through each mode inside its 54 us transient. It ran
  13 times (the four corners at their own supply for s2_current_at_bypass_off, the four at
  2.625 V for vce_max and five mismatch samples), 12 to 15 minutes each, and .ci/run took
  44.5 minutes on 8 cores. The bursts now live in tb/strong.sp. powerup keeps the supply ramp,
  the late reference and the mode changes with the controller in the loop, without RF, with a
  20 ns maximum step, and its clock is a sine squared by the input bridge, because the corners of
  a pulse clock set two breakpoints an edge. s2_current_at_bypass_off now shares the 2.625 V runs
  of vce_max, so the bench runs nine times, and a run takes 60 s at tt (140 s with the pulse
  clock, 12 minutes with the bursts).

How long a state is held
  Under -5 dBm in LG at fast, the worst case for settling, VCAS1 and the stage-1 mid node fall
  about 0.85 V and the tank 0.61 V, and Q2's voltage is their difference. These three settle to
  10 % of their shift within 9 ns, to 2 % within 17 ns and to 1 % within 52 ns. The stage-1 base
  moves 61 mV and has a slow tail: it is within 2 % (1.2 mV) after 82 ns. The switch hold node
  HOLD of lna_atten moves 14 mV with a time constant of about 44 ns, but it biases only the MOS
  switches. Each state is held 60 ns, three and a half times the 2 % settling of the nodes that
  carry the shift. A longer hold reads a little more on Q2 after the stop:

  ====== ======== ======== =========== ========
  Corner 60 ns    100 ns   150, 160 ns 300 ns
  ====== ======== ======== =========== ========
  fast   1.4430 V 1.4457 V 1.4471 V    1.4481 V
  cold   1.4626 V 1.4663 V 1.4688 V
  ====== ======== ======== =========== ========

  So the rows read up to 5 mV (fast) and 6 mV (cold) below a long hold. The third column is a
  150 ns hold at fast and a 160 ns hold at cold. These were runs of the LG case at reltol 1e-4,
  the 150 and 300 ns ones with earlier versions of the deck. The hold was first 100 ns,
  and the CI run with it took 34.7 minutes, so it was cut to 60 ns and the watch to 150 ns.

Time step inside the tone
  The step is left to the truncation error at reltol 1e-4 with gear integration. The decks print
  the points a cycle between the end of the ramp and the stop: 38 to 41 in the HG-to-LG case at
  -20 dBm, 44 to 92 in the two cases at -15 dBm and 97 to 165 in LG at -5 dBm, the most at fast.
  A run costs about 7 ms a time point, most of it in the device models, so a run takes 105 to
  359 s while seven others share the cores (79 core-minutes for the 21 runs in the CI run).

Strong inputs at reltol 1e-3 read Q2 17 mV low
  To save time the LG case at fast was run at reltol 1e-3. It took 58 points a cycle instead of
  166 and 225 s instead of 549 s, but Q2 read 1.430 V after the stop against 1.447 V at 1e-4,
  and the tank averaged 30 mV lower under the tone. Damped trap at 1e-4 (107 points a cycle) read
  1.436 V. The decks keep the sign-off options, gear at reltol 1e-4. KLU gave the same figures
  as the default solver and was 10 % faster. With the held high-gain case the CI run grew to
  32 minutes, so tb/strong.sp selected KLU for a time: on the held high-gain case at tt it took
  249 s against 299 s and read every Vce within 0.15 mV. It no longer does (section "Blockers
  through the mode changes"). The rf deck keeps the default solver,
  because ngspice has no noise analysis with KLU. It now takes the gain's magnitude from the
  ratio of output to input-referred noise instead of an ac run, which saves one of its six
  operating points and reads the same NF (2.225 and 3.243 dB at tt).

A 1 ps step argument forced 410 points a cycle
  The first deck ran ``.tran 1p`` and no maximum step. ngspice then limits the step to the step
  argument, so every run took 410 points a cycle. The deck passes 50 ps and leaves the step to
  the truncation error, with breakpoints from a marker source at the ramp and the stop.

The low-gain case raised S2_EN at the stop
  The first four-case deck set the enables after the change from one table for every case, so
  in the LG case S2_EN rose at the time the tone stopped. Q2 had already peaked, 2 ns after the
  stop, so the largest Vce moved less than 1 mV, but stage 2 then started up during the watch.
  The LG case now keeps both enables, and the hold and step studies above used decks with fixed
  enables.

A row's parameters must appear in braces
  The first strong-input deck took its case and level as plain .param names, and signoff stopped
  with "the deck of bench strong never uses {level}", because it checks that every parameter a
  row sets appears in the deck as {name}. The deck now takes them as ``case={state}`` and
  ``tone_dbm={level}``.

Datasheet quoted a stale hold
  The first datasheet of the strong-input rows wrote the hold and watch times as fixed text, and
  after the hold was cut to 60 ns it still said 100 ns. The generator now reads t_ramp, hold and
  watch from tb/strong.sp, with a test.

A failed operating point would pass silently
  ngspice can take a failed operating point as a transient start, and the strong-input bench
  would then judge a tone applied to a circuit still settling. The deck now fails the run unless
  the VDD current and stage 1's mid node stand still before the tone (within 0.1 % and 1 mV over
  the first nanosecond).

A wake with the reference part way up
  A run of the LG case at fast with IREF at 20 uA instead of 50 uA (a 160 ns hold) read 1.463 V
  on QUP1, against 1.469 V with the full reference. It is no row, because its four runs would
  add about 25 core-minutes to CI and read close to the LG case. The stage-2 bias part way up is
  covered by vce_strong_lg_to_both, whose stop comes 60 ns into the 0.8 to 1.6 us turn-on.

Blockers in every state
-----------------------

The runs in this section are hand-run copies of the strong-input deck (2.625 V, gear at reltol
1e-4, the run folders of `signoff sim` with the cells edited as netlist lines, 21 Dec 2026
between 19:57 and 21:05 UTC), unless a row name is given. A clamp written there as one npn13G2
of Nx = 4 is drawn as four of Nx = 1. Each held case ramps -5 dBm in over 4 ns from the state's
operating point, holds it 60 ns unless said otherwise and stops it at once.

A blocker in high gain pulled the cascode bases down
  Held at -5 dBm in high gain, Q2 of stage 1 read 2.242 V and Q4 1.702 V at tt (100 ns hold).
  Q2 saturates in the troughs of the tank swing and its forward-biased base draws milliamperes
  from VCAS1, whose divider has about 5 kohm of source resistance. VCAS1 fell from 1.945 V to
  1.08 V and stage 1's mid node to 0.31 V, so the whole tank swing landed on Q2. With VCAS1 and
  VCAS2 held by ideal sources at their operating points the same run read 1.376 V on Q1,
  1.362 V on Q2 and 1.411 V on Q4, and with the sources at 1.78 V Q2 read 1.553 V. A low
  source impedance is therefore enough, provided it holds the bases within about 0.1 V. An
  npn13G2 follower cannot hold 1.95 V from a 2.625 V supply, and a regulator loop is too slow
  for a sag that starts within a nanosecond, so each attempt clamps the base to VDD with
  diode-connected npn13G2. Forcing MPULL on in high gain, as a tank detector would, read
  1.694 V on Q2, because VCAS1 still fell to 1.06 V.

  The three attempts:

  ====================================== ======== ======== ======== ======== ===================
  Attempt                                tt       slow     fast     cold     Failed case
  ====================================== ======== ======== ======== ======== ===================
  1. Nx = 4 diode from VDD to VCAS1      1.453 V  1.442 V  1.492 V  1.472 V  LG -5 dBm at slow:
     and to VCAS2                        (QUP1)   (QUP1)   (Q1)     (Q2)     Q3 1.532 V
  2. VCAS1 clamp only                    1.532 V  1.618 V  1.491 V  1.642 V  HG: Q4
                                         (Q4)     (Q4)     (Q1)     (Q4)
  3. VCAS1 clamp, and the VCAS2 clamp    1.453 V  1.442 V  1.491 V  1.474 V  none
     fed through a 40 um PMOS that opens (QUP1)   (QUP1)   (Q1)     (Q2)
     with stage 2 (S2_OFF at its gate)
  ====================================== ======== ======== ======== ======== ===================

  The figures are the largest abs(Vce) of the high-gain case, the first attempt's slow figure
  from the run without the PMOS. The third attempt is the design, drawn with eight diodes on
  VCAS1 fed through RCLAMP1 (next entry) and four on VCAS2, and its figures on the drawn bias
  are in the table of section "Strong inputs" (row vce_strong_hg). The first attempt failed in low gain. At 105 C a diode from VDD
  conducts at 0.63 V, so it lifted VCAS2 from 1.82 to 2.00 V, and with stage 2 off Q3's
  collector sat at 1.46 V with no input. The third attempt keeps the clamp on VCAS2 only while
  stage 2 runs. In low gain the PMOS is open, its drain floats near VCAS2, and no npn13G2 sees
  reverse bias. The rows vcas1_loaded and vcas2_loaded hold each base at 1 mA drawn (cascode
  bench), and the planted fault bias_clamp2_gate, the switch's gate on S2_ON, fails the second.

Mismatch runs did not converge with the VCAS1 clamp
  With the four clamp diodes straight from VDD to VCAS1, the rf bench converged at the four
  corners but its mismatch samples at tt did not: gmin and source stepping failed, and the
  transient operating point ran for more than 15 minutes. The same sample converged with the
  VCAS1 clamp left out, and with 1, 2, 10 or 50 ohm between VDD and the clamp's anodes, but
  not with 3 ohm, so the resistor only moves the iteration off a bad path. RCLAMP1, a 10 ohm
  rsil, now feeds the clamp (a net CLAMP1 of its own). With it every mismatch sample of the
  sign-off run converged (ten of rf, five of the strong LG case). It cost Q2 30 mV in high gain
  at cold (1.505 V against 1.475 V without it, VCAS1 1.78 V against 1.82 V under the tone), so the
  clamp was doubled to eight diodes, which read 1.483 V there. The VCAS2 clamp already had its
  switch in series and converged.

Held for the controller's reaction time
  The controller needs 2 to 3 edges of its 16 MHz clock (125 to 190 ns) from GAIN to the tank
  pull, plus the time of the detector that drives GAIN, so the design time is 400 ns. With the
  first attempt's clamps (the same on stage 1 as the third), 400 ns at -5 dBm read 1.453 V at tt
  (QUP1) and 1.487 V at fast (Q1), against 1.453 V and 1.491 V with the 60 ns hold, and the mid
  node moved less than 0.6 mV over the last 40 ns. So the 60 ns hold of the row vce_strong_hg
  reads the same peak as the full time. One 400 ns run took 26 minutes while nine other
  simulations shared the cores, longer than the whole CI budget, so the 400 ns case runs as
  ``make blocker`` outside CI (figures in "Results of the blocker run" below).

Results of the blocker run
  ``make blocker`` (2026-12-21, started 22:14 UTC at commit f0642ab, extracted leaves with
  their wiring, lna_atten, lna_gain_drv and lna_clamp from their schematics) held -5 dBm in high
  gain for 400 ns at 2.625 V and stopped it at once:

  ====== ============ ============= ========== ===============
  Corner Largest Vce  Device        Mid drift  Run time
  ====== ============ ============= ========== ===============
  tt     1.449 V      QUP2          -0.06 mV   29 min
  slow   1.446 V      QUP2          0.12 mV    22 min
  fast   1.463 V      Q1            0.45 mV    31 min
  cold   1.468 V      Q2            0.13 mV    29 min
  ====== ============ ============= ========== ===============

  The mid drift is the change of stage 1's mid node between the last two 20 ns windows before
  the stop. The four runs shared the 8 cores with the crossing runs. The highest HG input held
  was found from two runs of the held high-gain case (60 ns) at -3 dBm: 1.472 V at tt (QUP2)
  and 1.574 V at fast (Q1), so high gain holds -3 dBm at tt but only -5 dBm at every corner.

The VCAS1 clamp raised Q1 at power-up when hot
  At 105 C a diode from VDD conducts at about 0.63 V, so the VCAS1 clamp held VCAS1 near
  2.0 V at 2.625 V where the 5 kohm divider alone gave 1.80 V. Stage 1's mid node followed it,
  and when IREF arrived Q1 peaked at 1.471 V in the powerup bench at slow (it read 1.355 V
  before the clamp), and at 1.496 V at the crossing fast_hot_low with VDD at 2.625 V
  (doc/crossings.rst). The stiff VCAS1 divider (section "Blockers through the mode changes")
  holds VCAS1 lower against the clamp when hot, and the powerup bench now reads Q1 at 1.446 V
  at slow. The crossings were not rerun on it.

Clamp current on the VCAS1 track was not counted
  The eight VCAS1 clamp diodes sit between the capacitors of lna_bias, from 15 to 342 um along
  the cell, and feed VCAS1 through its 0.6 um Metal3 track and the core's route to lna_stage1.
  Under -5 dBm the clamp carries a few milliamperes (about 3.6 mA at cold). The extraction gives
  that npn13G2 net no resistance, so the sag across the track was not in what signoff simulated.
  It is now counted, with the other cascode-base wiring (section "Blockers through the mode
  changes", entry "Cascode-base wiring was not counted").

Low gain drew more than high gain
  The tank pull lowered the stage-1 tank in low gain by drawing about 3.5 mA from VDD through
  RDROP, so LG drew 8.39 mA against 7.27 mA in HG at tt. Without the pull, with the clamps of the
  first attempt above, LG at -5 dBm read 1.451 V at tt (QUP1) and 1.473 V at fast (QUP1) but
  1.505 V at cold (Q2) and 1.532 V at slow (Q3), because the tank swung more. The pull is now
  AC-coupled through CPULL, a 2 pF cmim (33 ohm at 2.44 GHz against RPULL's 345 ohm), so it
  still de-Qs the tank in low gain but draws no DC. With the VCAS1 clamp, LG at -5 dBm then read
  1.441 V at slow (QUP1) and 1.490 V at cold (Q2). The first attempt (no pull) and the second
  (AC-coupled) are the two recorded.

Low gain at 0 dBm, the up stack's mid node set from the measured split
  This attempt ran on the stage 1 before the clamps. With R1 and R2 equal, 0 dBm held in LG at
  2.625 V read 1.5256 V on QUP1 and 1.4387 V on QUP2 at tt, 1.5246 and 1.4434 V at slow, 1.5670
  and 1.4564 V at fast, and 1.5406 and 1.4528 V at cold. Lowering up_mid moves each device by the
  same amount in opposite directions, so the shift was set to half the split at fast, the worst
  corner for both. R1 is now six rhigh segments of 72.9 um and R2 six of 67.1 um (R1/R2 = 1.086,
  the same 840 um in total), which puts up_mid at 1.258 V, 54 mV below half the supply. The same
  runs then read 1.4711 and 1.4931 V at tt, 1.4701 and 1.4979 V at slow, 1.5126 and 1.5108 V at
  fast, and 1.4861 and 1.5073 V at cold. Q2 of stage 1 read 1.426 to 1.440 V whatever the
  divider. At fast the two devices hold 3.023 V between them, the supply plus the pad's negative
  peak, so no ratio brings both under 1.5 V there, and 0 dBm misses at fast and cold. Five
  mismatch samples at tt read 1.494 to 1.503 V, all on QUP2. The divider is kept because it lowers
  the -5 dBm figure at fast from 1.469 V (QUP1) to 1.456 V (QUP2). Pad leakage at 105 C
  (0.0149 to 0.0183 nA), esd_cap (251 to 321 fF) and the pulse figures are unchanged, and the
  powerup figure moves from 1.353 to 1.359 V (Q4) to 1.375 to 1.382 V (QUP2).

Blockers through the mode changes
---------------------------------

The runs in this section are ``signoff sim`` runs of tb/strong.sp at 2.625 V on the sign-off
netlists (22 Dec 2026), or hand-run copies of their decks with cells edited as netlist lines,
where the entry says so. Each case ramps the tone in over 4 ns from the state's operating point
and holds each state 60 ns.

Q4 past 1.5 V under -5 dBm through the change to LG and with both enables high
  The rows at -20 dBm through the change to LG and at -15 dBm with both enables high did not
  run the largest input. At -5 dBm Q4 read 1.507 V at tt, 1.573 V at fast and 1.656 V at cold
  through the change to LG (1.446 V at slow), and 1.574, 1.566 and 1.705 V with both enables
  high and through the fall of BYP_EN (1.445 V at slow). With both enables high MS2 is open, so
  stage 2 swung on its 125 ohm load alone, saturated Q4 deeply and pulled VCAS2 down to its
  clamp. On the change to LG the one edge cuts stage 2, opens MS2 and opens the VCAS2 clamp
  switch, and Q4's collector rose to VDD while its emitter followed a VCAS2 that the blocker had
  pulled 0.26 V below its settled 2.055 V (cold) and that recovered on the divider's 5 kohm and
  6 pF in about 30 ns. Each settled state alone passed.

  Attempts, each a hand run at cold, state 1 and state 3 at -5 dBm:

  ========================================================= ========= =========
  Attempt                                                   State 1   State 3
  ========================================================= ========= =========
  1. VCAS2 divider four times stiffer (about 1.2 kohm)       1.510 V   not run
  2. stage-2 termination MTERM alone, 20 kohm gate feeds     1.625 V   1.639 V
  3. both                                                    1.478 V   1.586 V
  4. both, and MS2's gate feed cut from 20 to 5 kohm         1.427 V   1.342 V
  ========================================================= ========= =========

  In the third attempt Q4 peaked 5 ns after BYP_EN fell, because MTERM let go of stage 2 within
  about 2 ns while MS2, whose 240 um gate charges through its 20 kohm feed, closed only after
  about 10 ns, and for that time stage 2 again swung on RL alone. With the 5 kohm feed MS2 closes
  first. A slower MTERM (80 kohm feed) read the same in state 3, so MTERM keeps 20 kohm and turns on fast at
  the change to LG, while stage 2 still conducts. The design is the fourth attempt, with the
  cascode dividers set as in the next entry: MTERM, a 40 um hv NMOS with 30 ohm of rsil from
  stage 2's output to HOLD, about 100 ohm at tt (hand .op of the switch: 71 ohm at tt, 106 ohm at
  slow, 48 ohm at fast), on whenever BYP_ON is high, and the VCAS2 divider at 3.6 and 1.85 kohm.
  The figures of the rows are in the table of section "Strong inputs".

Q2 past 1.5 V in HG between -11 and -8 dBm at cold
  Held in HG at cold and stopped at once, Q2 read 1.391, 1.449, 1.512, 1.537, 1.532, 1.509,
  1.468 and 1.483 V at -15, -12, -11, -10, -9, -8, -7 and -5 dBm. At -10 dBm Q2's base current
  pulled VCAS1 down to about 1.80 V through the divider's 5 kohm, where the VCAS1 clamp barely
  conducts (VDD less one diode at -40 C), while the tank crest reached about 2.6 V, so Q2 peaked on
  a crest at the stop. At -5 dBm the clamp conducts and the saturating cascode loads the tank, so
  the peak is lower. The attempts:

  1. Both dividers four times stiffer with their ratio kept (rppd 0.5 um wide, a quarter of the
     lengths). Hand runs at cold read 1.454 V at -10 dBm, but the diodes' higher current raised
     VCAS1 and VCAS2 by 40 to 60 mV at cold and VCAS2 in LG by 62 mV at slow, which would move
     Q3 at slow (1.489 V in LG through the rise of S2_EN) over the limit.
  2. The same current with RMID set to keep the operating points (RTOP 13.6 um, RMID 6.9 um of
     rppd 1 um wide, within 10 to 30 mV of the old VCAS1 and VCAS2 at every corner). The ladder at
     cold then peaked at 1.4995 V at -9 dBm: VCAS1 still fell to 1.82 V under the tone.
  3. The VCAS1 divider twice as wide again (rppd 2 um wide, 1.8 and 0.93 kohm, about 300 uA),
     VCAS2 left at 1 um. The ladder below is this design with the cascode bases' wiring counted
     (next entries).

  ============= ========== ========== ==========
  Level (dBm)   Before     Design     Design,
                (Q2)       (Q2)       every npn
  ============= ========== ========== ==========
  -15           1.391 V    1.283 V    1.391 V
  -12           1.449 V    1.327 V    1.403 V
  -11           1.512 V    1.351 V    1.408 V
  -10           1.537 V    1.379 V    1.413 V
  -9            1.532 V    1.407 V    1.419 V
  -8            1.509 V    1.422 V    1.426 V
  -7            1.468 V    1.405 V    1.434 V
  -5            1.483 V    1.421 V    1.452 V
  ============= ========== ========== ==========

  The Before column is the ladder of the design before this change, of which -10 and -9 dBm
  were rerun here (1.537 and 1.532 V). The Design columns are ``signoff sim`` runs at cold with
  the final netlists, -10 and -5 dBm from the sign-off run of the rows. Q2 now peaks at -8 dBm,
  and QUP2 sets the largest figure at every level. The stiff dividers
  draw about 0.4 mA more, so HG supply power at tt rose from 18.1 to 19.06 mW (power bench),
  within the 20 mW row. LG S21 spans 4.10 dB over the corners (4.05 dB before), the listed
  lg_s21_spread miss. Held 60 ns in LG at 0 dBm (the lg_largest_input miss), the design reads
  1.521 V at fast (QUP1) and 1.516 V at cold (QUP2), 8 mV above the figures before; the cause of
  that shift was not traced. In HG -3 dBm now holds at every corner (1.467 V at slow to 1.476 V
  at fast, on QUP2), where before it failed at fast on Q1 (1.574 V), and -1 dBm holds at tt and
  slow (1.496 and 1.492 V) but not at fast (1.505 V) or cold (1.502 V), on the ESD up diodes.
  ``make blocker`` (20:15 UTC, this design) held -5 dBm in HG for 400 ns and read 1.447 V at tt,
  1.446 V at slow, 1.452 V at fast and 1.452 V at cold, each on QUP2, with the stage-1 mid node
  drifting under 0.12 mV over the last 40 ns; the runs took 12 to 17 minutes while other
  simulations shared the cores. With the stiffer VCAS1 the VCAS1 clamp lifts VCAS1 less at 105 C, so the
  powerup bench reads Q1 at 1.446 V at slow when IREF arrives (1.489 V before).

Cascode-base wiring was not counted
  The extraction gives the cascode bases no resistance, and layout/wiring.py split only the RF
  nets. Drawn, VCAS1 left its 0.6 um Metal3 track in lna_bias and VCAS2 its track through single
  9 ohm cuts, and VCAS2 ran about 160 um on 0.6 um Metal3 and Metal5 to lna_stage2, about 43 ohm
  in all. A hand run with 45 ohm between lna_bias and each stage read Q4 at 1.497 V at cold
  through the change to LG, against 1.455 V without. lna_core.tcl now takes both bases off their
  tracks through cut arrays (29 and 33 cuts a level) and runs VCAS2 on 3 um Metal5, and
  wiring.py splits VCAS1 and VCAS2 in lna_bias (the clamps, each divider resistor and the
  decoupling capacitor, each through its column, its track and the route of lna_core) and VCAS in
  both stages (the pin to the cascode bases). The paths are in the wiring table. With them counted
  Q1 read 1.500 V at fast under -5 dBm in HG, 10 ns into the tone: Q2's saturating base drew
  milliamperes at RF and VCAS1 rippled 0.35 V at the Q2 bases, because CCAS1 of lna_bias now
  sits behind 29 ohm of drawn wiring and only stage 1's 2 pF CCAS held them. CCAS in lna_stage1
  is now 36.5 by 73 um (4 pF), which read 1.391 V there in a hand run.

Strong-input decks no longer use KLU
  With the termination and the stiff dividers, the operating point of the strong deck failed
  with KLU ("Transient op failed, timestep too small" after gmin and source stepping) at slow
  with both enables high and for one LG mismatch sample at tt. A 1e11 ohm shunt on every node
  got those through, but with the cascode bases split it failed again in every slow case. The
  default solver found every operating point of the 37 runs of the bench (hand .op of each run's
  deck), so tb/strong.sp dropped KLU and its runs take about 17 % longer.

Planted fault bias_clamp2_gate could not run
  The first CI run of this design failed the faults check: lna_bias is now simulated from its
  split extraction, and the fault's build (make netlists layout) left the wiring netlist of the
  unpatched layout, which signoff then refused as not an extraction of the patched cell. The
  fault now builds with make netlists layout wiring, and vcas2_loaded catches it (-0.97 to
  -0.59 V).

Model two-tone slope at slow after the stiff dividers
  The model bench at slow stopped with "intermodulation slope 2.08 is not near 3". The fitted
  stage 1 barely changed (7.11 against 7.20 mA and 367 against 376 mA/V3), but at slow its
  third-order term nearly cancels the tanh's in LG, so the LG IM3 at 30 and 25 dB below P1dB
  lies 108 dB below the tones and near a null. With the tones 35 and 30 dB below P1dB the slopes
  read 2.65 in LG at slow and 2.98 to 3.02 elsewhere (40 and 35 dB read 3.32 at slow). The model's
  LG IIP3 at slow is therefore not a useful figure. It meets the -8 dBm stretch row by far.

Model
-----

A tanh alone missed the stage-1 staircase
  In low gain stage 1 expands by 0.4 to 1.0 dB before it compresses, and a tanh limit alone
  missed the transistor staircase by 0.58 dB rms. Each stage now has a third-order term, kept at
  zero or above, inside its tanh.

Low-gain S21 of the model 0.7 to 1.0 dB low
  The LG block bench holds the attenuator's switch gates at the rails, while in the amplifier
  the gain driver's output resistance lets them follow the signal. At cold, driving them through
  3 kohm moved the block's gain to within 0.25 dB of the amplifier. The benches keep the rails,
  because they must set the enables themselves, and no row reads LG S21 of the model. Most of
  the offset was the missing emitter loop of the next entry: with it the LG offset is 0.08 to
  0.30 dB.

Model S21 0.3 to 0.5 dB above the amplifier in HG
  When Q1's emitter wiring (xwire_e1, 0.076 ohm) and the drawn loop (xwire_e1_loop, 0.04 nH)
  moved into design/lna.spice, the stage-1 block bench kept ending Q1's emitter at the Le coil
  alone. Its Q1 then had less degeneration than in the amplifier, and by .ac at 2.44 GHz its HG
  S21 lay 0.36, 0.26, 0.46 and 0.36 dB above the whole amplifier's at tt, slow, fast and cold,
  of which the loop inductance took 0.24 to 0.41 dB. model_s21_agreement read 0.29 to 0.50 dB.
  The output switch, the tank pull, the DC block, the bus resistances and the gate drive
  together moved it 0.01 dB or less. The bench now holds both parts and reads their values from
  design/lna.spice like the coils, and a test checks that every wire and coil of the IP level is
  in the block decks. The model bench then reads 0.039, 0.038, 0.032 and 0.028 dB (signoff sim,
  2026-12-21 14:03 UTC). The extra degeneration raises the model's IIP3 and P1dB by 0.3 to
  0.5 dB, and at fast the fitted stage-1 third-order term rose from 86 to 249 mA/V3, so LG IIP3
  there rose from -4.5 to -2.6 dBm.

Two-tone IM3 slopes of 1.40 and 4.23
  tb/twotone.sp stepped its transient at 15 ps, 27 points a cycle at 2.45 GHz, and the IM3
  slopes read 1.40 in HG and 4.23 in LG, so no slope-corrected intercept could be taken. The
  deck now steps at 5 ps. The run of 2026-12-21 14:03 UTC read slopes of 3.03 and 3.11 and 3:1
  intercepts of -18.7 and -18.8 dBm in HG and -4.8 and -5.1 dBm in LG, and took about 12
  minutes. The two levels are only 5 dB apart, so the slope-corrected figures (-19.4 and
  -6.4 dBm) move far from the 3:1 ones, and doc/linearity.rst compares the model by the 3:1
  figures.

Model two-tone slope at slow after the clamps
  With the cascode clamps and the AC-coupled tank pull, the model bench at slow stopped with
  "intermodulation slope 2.12 is not near 3" in the first sign-off run of that design
  (2026-12-21, 21:38 UTC): the model's two tones at 20 and 25 dB below its 1 dB compression point
  were no longer in the third-order region there. The tones now sit 25 and 30 dB below it. At
  slow the slopes then read 0.999 and 2.992 in HG and 1.000 and 2.841 in LG, and at tt 0.999
  and 3.000 and 1.003 and 2.958 (signoff sim, 22:07 UTC).

One-tone run stalled at slow after the resize
  With Q1 at eight devices and Q3 at six, the stage-2 staircase at slow ended only 1.0 dB into
  compression at 200 mV. The fit then traded the stage-2 limit against the third-order term
  (4.45 mA and 60.8 mA/V3, where tt, fast and cold gave 6.1 to 7.0 mA and no third-order term).
  The cubic grew as v^3 with the tank swing at the top of the one-tone sweep, and
  model_onetone.sp did not finish (stopped after 1.5 minutes, against 25 s at the other corners).
  The bench was changed in three ways:

  - The third-order term levels off at gm v, in lna.va and in the fit alike:
    i = I tanh((gm v + g3 v^3 / sqrt(1 + (g3 v^2 / gm)^2)) / I). The drive into the tanh stays
    below 2 gm v, so the current is monotonic and bounded for any drive. Within the fitted
    levels the form follows the cubic, and the stage-1 terms moved by 1 to 4 %. With this form
    the stalled deck finished in 27 s on the same fitted values.
  - Stage 2 is swept to 400 mV and fitted over the levels within 2 dB of its small-signal gain.
    At slow this takes six levels down to -1.88 dB and gives 5.76 mA with no third-order term.
    At tt, fast and cold the window still ends at 200 mV, so their stage-2 fits are unchanged.
  - Every transient of the bench stops after 10 times the time points of its maximum step (the
    runs above took at most 5.3 times), and the bench then fails instead of waiting. In the
    stalled deck the step had collapsed to about 5e-23 s at 5.84 ns, where it still accepted
    about 35 points a second. With the bound that deck stopped after 629 s at 26276 points
    with "tran simulation interrupted", which the bench reads as a failure.

  Two steps on the way failed. Fitting all seven stage-2 levels raised the limit at tt from
  6.15 to 7.57 mA with 0.26 dB rms, because past about 2 dB the transistor compresses more
  slowly than a tanh, and HG IIP3 read 1.9 dB higher at tt and 2.2 dB higher at cold than the
  fit to 200 mV. The first bounded form, g3 v^3 / (1 + g3 v^2 / gm), departs from the cubic
  inside the fitted levels. At slow it left stage 1 with a third-order term that nearly
  cancelled its tanh (+0.007 A/V3 net), and the LG two-tone run failed the intercept check with
  an IM3 slope of 1.93.

  The model bench on the schematics (``signoff sim`` with ``--schematic``, 2026-12-21, 05:58
  UTC before the change and 06:17 UTC after it at commit abcfc99) read the figures below. Before
  the change slow did not finish.

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - slow
       - fast
       - cold
     * - S21 error, HG (dB)
       - 0.41
       - 0.32
       - 0.52
       - 0.41
     * - HG IIP3, before / after (dBm)
       - -19.19 / -19.18
       - none / -17.20
       - -19.85 / -19.83
       - -20.40 / -20.39
     * - LG IIP3, before / after (dBm)
       - 1.63 / 0.59
       - none / -1.86
       - -4.70 / -5.16
       - 2.66 / 1.46
     * - HG P1dB, before / after (dBm)
       - -28.20 / -28.19
       - none / -26.04
       - -28.91 / -28.89
       - -29.28 / -29.28
     * - LG P1dB, before / after (dBm)
       - -10.61 / -10.63
       - none / -12.06
       - -9.44 / -9.46
       - -11.19 / -11.21

  The S21 error did not change at tt, fast and cold. LG IIP3 fell by 0.5 to 1.2 dB there,
  because the new form adds a little to stage 1's net third-order term. HG IIP3 at cold still
  misses its -20 dBm limit by 0.39 dB.

Layout
------

Estimated wire loads broke the core's LVS
  design/lna_core.spice held five cparasitic wire loads, which the LVS of lna_core refuses as
  ideal elements. The file now holds only the four leaves. The drawn wiring between the leaves
  and the bus resistances sit one level up, in design/lna.spice.

Core testbench needed blocks with no layout
  The S21 row of signoff/lna_core.toml failed while lna_atten, lna_gain_drv and lna_clamp were
  listed as cells with no layout. The core's testbench now includes subcircuit copies of their
  schematic netlists (build/netlist/sub), which the Makefile makes from the xschem output.

Magic reopened the previous run
  Magic's ``load`` reopened the last run's .mag and painted over it. The scripts delete the old
  .mag first.

Contacts, wells and vias in the first drawing
  Poly contacts failed Cnt.d and M1.c1 because Magic fills the whole contact area with cuts; each
  is now one small contact inside wider poly. The PMOS well failed LU.a until ntaps were placed
  between the PMOS devices. TopVia1 failed TV1.d until its area was inset by 0.4 um. A Metal2
  notch (M2.b) formed where two columns of one net sat side by side, so the capacitors were moved
  clear of the columns.

Opens and shorts found by LVS
  A Metal1 bar extension shorted the ESD divider chain (140 um of rhigh seen instead of 420 um),
  and a missing via3 split the OUT net of lna_stage1. Both were mended in the scripts.

Input match at the fast and hot crossing
  With Le = 0.37 nH the input match held -11.8 dB at the CI corners on the extracted leaves, but
  only -10.2 dB in LG at the crossing of ff and bcs with 105 C and 2.375 V, where the hot device
  gives the lowest real part and the bcs capacitors the highest resonance. The real part was
  below 50 ohm at every corner, so Le went to 0.47 nH with Lb kept at 9.5 nH. In the same rf
  deck on the extracted leaves the crossing now reads -11.5 dB and the CI corners -12.1 dB or
  better, for 0.45 dB less HG S21 at slow and 0.04 dB more HG NF at tt.

Tank wiring cost 1 dB of gain at slow
  The drawn TANK1 route to lna_stage2 adds 63 fF, and the leaves' own wiring adds more. On the
  extracted leaves HG S21 at slow is 18.4 dB against 19.6 dB on the schematic, still 4.4 dB above
  the limit. The route runs on 3 um TopMetal2 to keep its load low.

RF wiring of the drawn leaves
-----------------------------

The extraction gives no resistance to a wire on an npn13G2 net, so the RF nets of lna_stage1,
lna_stage2 and lna_esd are split at their drawn wiring after Magic has extracted them. ``make
extract`` runs Magic's extraction of the three leaves into build/magic, then layout/wiring.py,
which cuts every RF net that touches an npn13G2 between its devices and the rest of the net and
puts the drawn resistance in as an ideal resistor with the metal temperature coefficient. The
``extracted`` keys of the three leaves in signoff/lna.toml point at its output in build/wiring,
which signoff checks against the schematic with the resistors shorted. Every bench of
signoff/lna.toml then simulates the drawn wiring. The whole-core configuration,
signoff/lna_core.toml, still simulates Magic's flat extraction, with no wiring resistance.

Drawing for RF
  Both stages now feed their input devices from the array. In lna_stage1 the Q1 base rows are
  widened to 1.88 um of Metal1 over each device and joined by a 2.5 um Metal1 and Metal2 spine
  at the left of the array, fed at its middle by a 4 um stack from CDC, which sits beside the
  array with CEX above it. RB stays at the right edge beside its replica in lna_bias and reaches
  the spine under the array. A Metal3 and Metal4 plate covers the Q1 emitters, each strapped up to
  it over its whole length, and the E pin is on the plate's left edge at the middle of the array.
  The array keeps a dummy at each end. QREF1 of lna_bias sits beside the third of the eight
  Q1 rows, in the same orientation. lna_bias was left where it was, because raising it 12 um
  to face the middle row would take its replica chain that far from RB.
  lna_stage2 has the same plate over Q3, with RE under its left edge through a 6 um by 10 um via
  pad. The device counts and the resistor and capacitor cells of each stage are set at the top of
  its script, and lna_core reads the pin places that each leaf leaves in build/layout, so a new
  count is a one-line change. The scripts pass DRC with Q1 at 8 and Q3 at 6 devices.

Where the devices keep their net names
  On an inner net (the bases, the Q3 emitter, the Q4 collector) the devices keep the schematic's
  name, so the probes and tb/find_devices.py find them as before, and the far side is renamed
  (base_feed, emitter_re, collector_load). signoff wants the schematic's ports by name on the
  subcircuit line, so on a port the far side keeps the name and the devices move to a node of
  their own: q2_collector for OUT of lna_stage1, cout_bottom for OUT of lna_stage2, and pad_up
  and pad_down for the pad. The Q1 emitter is on the port E and is probed by the rf and pulse
  benches, so its wiring stays out of the leaf and sits in design/lna.spice as xwire_e1.
  A port keeps its name at the pin by definition, and every split is simulated, so nothing here
  is unmet and it is not an open item of signoff/pending.

Sheet resistances
  Typical sheet resistance from the SG13G2 Process Specification Rev. 1.2, section 2.13
  (Resistances, Line Width Deltas, Temperature Coefficients): 110 mohm/sq for Metal1, 88 mohm/sq
  for Metal2 to Metal5 and 18 mohm/sq for TopMetal1, with first-order temperature coefficients
  of 3400, 3500 and 3700 ppm/K at 27 C. Vias count 9 ohm per cut for Via1 to Via4 and 2.2 ohm for
  TopVia1 from section 2.14 (Contact & Via Resistances), with the cut counts that Magic's rules
  for the kit draw. The section gives no coefficient for vias, so the via part is held at its
  27 C value, which lowers each resistor's tc1 below that of its metal.

How a path is counted
  A bar that feeds one row per device counts each segment by the square of the share of current
  it carries, which gives the single resistor that dissipates the same power. A row inside a
  device that gathers current evenly counts one third of its length. Per-device pieces are
  divided by the device count that wiring.py finds in the netlist. Pieces marked "each device"
  give the squares of one device and the ohms of the whole array.

Wiring table
~~~~~~~~~~~~

Each table lists the pieces of every RF path, from layout/wiring.py (``--table``) on the drawing
of commit 39a319c (Q1 of eight devices, Q3 of six), and of the cascode bases (the VCAS rows and
the lna_bias table) on the drawing with the stiff dividers and the widened VCAS routes. The Ohms
of a net's first row is the resistor that wiring.py inserts.

.. list-table:: lna_stage1
   :header-rows: 1
   :widths: 34 14 8 8 12 12 8

   * - Net and piece
     - Layers
     - Width (um)
     - Length (um)
     - Squares or cuts
     - Sheet
     - Ohms
   * - **base to base_feed** (8 devices)
     -
     -
     -
     -
     -
     - **0.523**
   * - feed, Metal5 down to Metal2
     - Via2 to Via4
     - 4
     - 21.9
     - 368 cuts a level
     - 9 ohm/cut
     - 0.073
   * - feed, Metal2 to Metal5, CDC to the plate edge
     - Metal2 to Metal5
     - 4
     - 21.9
     - 5.47
     - 22 mohm/sq
     - 0.120
   * - feed, Metal1 and Metal2 under the plate
     - Metal1 and Metal2
     - 4
     - 8.6
     - 2.15
     - 48.9 mohm/sq
     - 0.105
   * - feed, Metal2 down to Metal1
     - Via1
     - 4
     - 8.6
     - 144 cuts
     - 9 ohm/cut
     - 0.062
   * - spine, Metal1 and Metal2, fed at the middle
     - Metal1 and Metal2
     - 2.5
     - 56
     - 2.2
     - 48.9 mohm/sq
     - 0.108
   * - base row, Metal1 widened over each device
     - Metal1
     - 1.88
     - 19.1
     - 3.92 each device
     - 110 mohm/sq
     - 0.054
   * - **E to its pin, in design/lna.spice** (8 devices)
     -
     -
     -
     -
     -
     - **0.076**
   * - emitter fingers, 8 cuts each, 10 per device
     - Via1
     -
     -
     - 80 cuts each device
     - 9 ohm/cut
     - 0.014
   * - emitter strap, Metal2 up to Metal3
     - Via2
     - 18.4
     - 1.555
     - 114 cuts each device
     - 9 ohm/cut
     - 0.010
   * - plate, Metal3 and Metal4, array centroid to the pin
     - Metal3 and Metal4
     - 57.6
     - 19.3
     - 0.335
     - 44 mohm/sq
     - 0.015
   * - plate into the 4 um pin
     - Metal3 and Metal4
     - 57.6
     -
     - 0.849
     - 44 mohm/sq
     - 0.037
   * - **q2_collector to OUT** (3 devices)
     -
     -
     -
     -
     -
     - **6.351**
   * - collector row, Metal1 widened, out to the OUT bar
     - Metal1
     - 1.58
     - 26
     - 9.07 each device
     - 110 mohm/sq
     - 0.333
   * - OUT bar, Metal1, fed from its top
     - Metal1
     - 3
     - 18.7
     - 2.38
     - 110 mohm/sq
     - 0.262
   * - OUT bar, Metal1 up to Metal5 at its top
     - Via1 to Via4
     - 3
     - 6
     - 78 cuts a level
     - 9 ohm/cut
     - 0.462
   * - OUT run, Metal5, to CTANK
     - Metal5
     - 3
     - 180
     - 60.2
     - 88 mohm/sq
     - 5.295
   * - **q2_base to VCAS** (3 devices)
     -
     -
     -
     -
     -
     - **3.618**
   * - VCAS pin, Metal2 up to TopMetal1
     - Via2 to Via5
     - 3
     - 3
     - 29 cuts a level
     - 9 ohm/cut
     - 0.994
   * - VCAS run, Metal2, down to the bar
     - Metal2
     - 1.8
     - 17.5
     - 9.72
     - 88 mohm/sq
     - 0.856
   * - VCAS run, Metal2 down to Metal1
     - Via1
     - 1.8
     - 2
     - 16 cuts
     - 9 ohm/cut
     - 0.562
   * - VCAS bar, Metal1, fed from its top
     - Metal1
     - 1
     - 19.6
     - 8.04
     - 110 mohm/sq
     - 0.885
   * - base strap, Metal1, bar to each base
     - Metal1
     - 0.24
     - 2.1
     - 8.75 each device
     - 110 mohm/sq
     - 0.321

.. list-table:: lna_stage2
   :header-rows: 1
   :widths: 34 14 8 8 12 12 8

   * - Net and piece
     - Layers
     - Width (um)
     - Length (um)
     - Squares or cuts
     - Sheet
     - Ohms
   * - **base to base_feed** (6 devices)
     -
     -
     -
     -
     -
     - **1.964**
   * - feed, Metal4 and Metal5, down from the CIN plate
     - Metal4 and Metal5
     - 3
     - 31.6
     - 10.5
     - 44 mohm/sq
     - 0.463
   * - feed, Metal5 down to Metal4
     - Via4
     - 3
     - 31.6
     - 396 cuts
     - 9 ohm/cut
     - 0.023
   * - feed, Metal3 and Metal4, across above the array
     - Metal3 and Metal4
     - 3
     - 29
     - 9.67
     - 44 mohm/sq
     - 0.425
   * - feed, Metal4 down to Metal1 at the spine
     - Via1 to Via3
     - 3
     - 10.5
     - 132 cuts a level
     - 9 ohm/cut
     - 0.205
   * - spine, Metal1 and Metal2, fed from its top
     - Metal1 and Metal2
     - 2.5
     - 47.5
     - 7.87
     - 48.9 mohm/sq
     - 0.385
   * - strap, Metal1, spine to the base row
     - Metal1
     - 1.88
     - 1.5
     - 0.798 each device
     - 110 mohm/sq
     - 0.015
   * - base row, Metal1 in each device
     - Metal1
     - 0.24
     - 17.6
     - 24.4 each device
     - 110 mohm/sq
     - 0.448
   * - **emitter to emitter_re** (6 devices)
     -
     -
     -
     -
     -
     - **0.178**
   * - emitter fingers, 8 cuts each, 10 per device
     - Via1
     -
     -
     - 80 cuts each device
     - 9 ohm/cut
     - 0.019
   * - emitter strap, Metal2 up to Metal3
     - Via2
     - 18.4
     - 1.555
     - 114 cuts each device
     - 9 ohm/cut
     - 0.013
   * - plate, Metal3 and Metal4, array centroid to the RE pad
     - Metal3 and Metal4
     - 41.6
     - 18.9
     - 0.455
     - 44 mohm/sq
     - 0.020
   * - plate into the 6 um RE pad
     - Metal3 and Metal4
     - 41.6
     -
     - 0.616
     - 44 mohm/sq
     - 0.027
   * - RE pad, Metal4 down to Metal1
     - Via1 to Via3
     - 6
     - 10
     - 273 cuts a level
     - 9 ohm/cut
     - 0.099
   * - **collector to collector_load** (2 devices)
     -
     -
     -
     -
     -
     - **1.140**
   * - collector row, Metal1 widened, out to the collector bar
     - Metal1
     - 1.58
     - 26
     - 9.07 each device
     - 110 mohm/sq
     - 0.499
   * - collector bar, Metal1 to Metal3, fed from its top
     - Metal1 to Metal3
     - 2
     - 13.2
     - 3.6
     - 31.4 mohm/sq
     - 0.113
   * - collector bar, Metal1 up to Metal3
     - Via1 to Via2
     - 2
     - 15
     - 124 cuts a level
     - 9 ohm/cut
     - 0.145
   * - run to COUT, Metal3
     - Metal3
     - 3
     - 9.5
     - 3.17
     - 88 mohm/sq
     - 0.279
   * - COUT tab, Metal3 up to TopMetal1
     - Via3 to Via5
     - 9
     - 6
     - 188 cuts a level
     - 9 ohm/cut
     - 0.104
   * - **cout_bottom to OUT** (1 cap_cmim)
     -
     -
     -
     -
     -
     - **0.187**
   * - tab, Metal5 from the COUT plate
     - Metal5
     - 9
     - 3
     - 0.333
     - 88 mohm/sq
     - 0.029
   * - OUT pin, Metal5 down to Metal3
     - Via3 to Via4
     - 9
     - 3
     - 114 cuts a level
     - 9 ohm/cut
     - 0.158
   * - **q4_base to VCAS** (2 devices)
     -
     -
     -
     -
     -
     - **3.204**
   * - VCAS pin, Metal2 up to TopMetal1
     - Via2 to Via5
     - 3
     - 3
     - 29 cuts a level
     - 9 ohm/cut
     - 0.994
   * - VCAS run, Metal2, down to the bar
     - Metal2
     - 2
     - 12.5
     - 6.25
     - 88 mohm/sq
     - 0.550
   * - VCAS run, Metal2 down to Metal1
     - Via1
     - 1.8
     - 2
     - 16 cuts
     - 9 ohm/cut
     - 0.562
   * - VCAS bar, Metal1, fed from its top
     - Metal1
     - 1
     - 11.6
     - 5.6
     - 110 mohm/sq
     - 0.616
   * - base strap, Metal1, bar to each base
     - Metal1
     - 0.24
     - 2.1
     - 8.75 each device
     - 110 mohm/sq
     - 0.481

.. list-table:: lna_esd
   :header-rows: 1
   :widths: 34 14 8 8 12 12 8

   * - Net and piece
     - Layers
     - Width (um)
     - Length (um)
     - Squares or cuts
     - Sheet
     - Ohms
   * - **pad_up to PAD** (6 devices)
     -
     -
     -
     -
     -
     - **0.331**
   * - collector row, Metal1 in each device, out to the bar
     - Metal1
     - 0.44
     - 19.6
     - 18 each device
     - 110 mohm/sq
     - 0.331
   * - **pad_down to PAD** (6 devices)
     -
     -
     -
     -
     -
     - **0.065**
   * - emitter, Metal2 in each device, out to the bar
     - Metal2
     - 1.55
     - 18.6
     - 4.46 each device
     - 88 mohm/sq
     - 0.065

.. list-table:: lna_bias
   :header-rows: 1
   :widths: 34 14 8 8 12 12 8

   * - Net and piece
     - Layers
     - Width (um)
     - Length (um)
     - Squares or cuts
     - Sheet
     - Ohms
   * - **vcas1_clamps to VCAS1** (8 devices)
     -
     -
     -
     -
     -
     - **23.391**
   * - clamp emitters, Metal2 column to the track
     - Metal2
     - 0.4
     - 36.1
     - 90.2 each device
     - 88 mohm/sq
     - 0.993
   * - clamp emitters, Via2 onto the track
     - Via2
     -
     -
     - 1 cuts each device
     - 9 ohm/cut
     - 1.125
   * - VCAS1 track, Metal3, clamps to the cut array
     - Metal3
     - 0.6
     - 335
     - 225
     - 88 mohm/sq
     - 19.839
   * - cut array off the VCAS1 track, Metal3 up to Metal4
     - Via3
     - 0.6
     - 12
     - 29 cuts
     - 9 ohm/cut
     - 0.310
   * - Metal4 up to Metal5
     - Via4
     - 0.6
     - 10
     - 24 cuts
     - 9 ohm/cut
     - 0.375
   * - route, Metal5, down to TopMetal1
     - Metal5
     - 4
     - 8.1
     - 2.02
     - 88 mohm/sq
     - 0.178
   * - Metal5 up to TopMetal1
     - Via5
     - 4
     - 2
     - 10 cuts
     - 2.2 ohm/cut
     - 0.220
   * - route, TopMetal1, to the lna_stage1 pin
     - TopMetal1
     - 2
     - 39
     - 19.5
     - 18 mohm/sq
     - 0.351
   * - **vcas1_top to VCAS1** (1 rppd)
     -
     -
     -
     -
     -
     - **41.196**
   * - RTOP1, Metal2 column to the track
     - Metal2
     - 0.5
     - 91.7
     - 183
     - 88 mohm/sq
     - 16.139
   * - RTOP1, Via2 onto the track
     - Via2
     -
     -
     - 1 cuts
     - 9 ohm/cut
     - 9.000
   * - VCAS1 track, Metal3, RTOP1 to the cut array
     - Metal3
     - 0.6
     - 99.7
     - 166
     - 88 mohm/sq
     - 14.623
   * - cut array off the VCAS1 track, Metal3 up to Metal4
     - Via3
     - 0.6
     - 12
     - 29 cuts
     - 9 ohm/cut
     - 0.310
   * - Metal4 up to Metal5
     - Via4
     - 0.6
     - 10
     - 24 cuts
     - 9 ohm/cut
     - 0.375
   * - route, Metal5, down to TopMetal1
     - Metal5
     - 4
     - 8.1
     - 2.02
     - 88 mohm/sq
     - 0.178
   * - Metal5 up to TopMetal1
     - Via5
     - 4
     - 2
     - 10 cuts
     - 2.2 ohm/cut
     - 0.220
   * - route, TopMetal1, to the lna_stage1 pin
     - TopMetal1
     - 2
     - 39
     - 19.5
     - 18 mohm/sq
     - 0.351
   * - **vcas1_mid to VCAS1** (1 rppd)
     -
     -
     -
     -
     -
     - **42.155**
   * - RMID1 top, Metal1 up to Metal2
     - Via1
     - 2
     - 0.5
     - 5 cuts
     - 9 ohm/cut
     - 1.800
   * - RMID1, Metal2 column to the track
     - Metal2
     - 0.5
     - 84.2
     - 168
     - 88 mohm/sq
     - 14.828
   * - RMID1, Via2 onto the track
     - Via2
     -
     -
     - 1 cuts
     - 9 ohm/cut
     - 9.000
   * - VCAS1 track, Metal3, RMID1 to the cut array
     - Metal3
     - 0.6
     - 103
     - 172
     - 88 mohm/sq
     - 15.092
   * - cut array off the VCAS1 track, Metal3 up to Metal4
     - Via3
     - 0.6
     - 12
     - 29 cuts
     - 9 ohm/cut
     - 0.310
   * - Metal4 up to Metal5
     - Via4
     - 0.6
     - 10
     - 24 cuts
     - 9 ohm/cut
     - 0.375
   * - route, Metal5, down to TopMetal1
     - Metal5
     - 4
     - 8.1
     - 2.02
     - 88 mohm/sq
     - 0.178
   * - Metal5 up to TopMetal1
     - Via5
     - 4
     - 2
     - 10 cuts
     - 2.2 ohm/cut
     - 0.220
   * - route, TopMetal1, to the lna_stage1 pin
     - TopMetal1
     - 2
     - 39
     - 19.5
     - 18 mohm/sq
     - 0.351
   * - **vcas1_cap to VCAS1** (1 cap_cmim)
     -
     -
     -
     -
     -
     - **29.447**
   * - CCAS1 top plate, Metal2 column to the track
     - Metal2
     - 0.5
     - 34.9
     - 69.8
     - 88 mohm/sq
     - 6.142
   * - CCAS1 top plate, Via2 onto the track
     - Via2
     -
     -
     - 1 cuts
     - 9 ohm/cut
     - 9.000
   * - VCAS1 track, Metal3, CCAS1 to the cut array
     - Metal3
     - 0.6
     - 87.8
     - 146
     - 88 mohm/sq
     - 12.870
   * - cut array off the VCAS1 track, Metal3 up to Metal4
     - Via3
     - 0.6
     - 12
     - 29 cuts
     - 9 ohm/cut
     - 0.310
   * - Metal4 up to Metal5
     - Via4
     - 0.6
     - 10
     - 24 cuts
     - 9 ohm/cut
     - 0.375
   * - route, Metal5, down to TopMetal1
     - Metal5
     - 4
     - 8.1
     - 2.02
     - 88 mohm/sq
     - 0.178
   * - Metal5 up to TopMetal1
     - Via5
     - 4
     - 2
     - 10 cuts
     - 2.2 ohm/cut
     - 0.220
   * - route, TopMetal1, to the lna_stage1 pin
     - TopMetal1
     - 2
     - 39
     - 19.5
     - 18 mohm/sq
     - 0.351
   * - **vcas2_clamps to VCAS2** (4 devices)
     -
     -
     -
     -
     -
     - **11.950**
   * - clamp emitters, Metal2 column to the track
     - Metal2
     - 0.4
     - 36.1
     - 90.2 each device
     - 88 mohm/sq
     - 1.985
   * - clamp emitters, Via2 onto the track
     - Via2
     -
     -
     - 1 cuts each device
     - 9 ohm/cut
     - 2.250
   * - VCAS2 track, Metal3, clamps to the cut array
     - Metal3
     - 0.6
     - 30.6
     - 13.4
     - 88 mohm/sq
     - 1.182
   * - cut array off the VCAS2 track, Metal3 up to Metal5
     - Via3 to Via4
     - 0.6
     - 13.6
     - 33 cuts a level
     - 9 ohm/cut
     - 0.545
   * - route, Metal5, down the right of lna_bias
     - Metal5
     - 3
     - 87.1
     - 29
     - 88 mohm/sq
     - 2.555
   * - route, Metal5, across to lna_stage2
     - Metal5
     - 3
     - 72
     - 24
     - 88 mohm/sq
     - 2.112
   * - route, Metal5, up to the lna_stage2 pin
     - Metal5
     - 3
     - 45
     - 15
     - 88 mohm/sq
     - 1.320
   * - **vcas2_top to VCAS2** (1 rppd)
     -
     -
     -
     -
     -
     - **31.900**
   * - RTOP2, Metal2 column to the track
     - Metal2
     - 0.5
     - 93
     - 186
     - 88 mohm/sq
     - 16.368
   * - RTOP2, Via2 onto the track
     - Via2
     -
     -
     - 1 cuts
     - 9 ohm/cut
     - 9.000
   * - cut array off the VCAS2 track, Metal3 up to Metal5
     - Via3 to Via4
     - 0.6
     - 13.6
     - 33 cuts a level
     - 9 ohm/cut
     - 0.545
   * - route, Metal5, down the right of lna_bias
     - Metal5
     - 3
     - 87.1
     - 29
     - 88 mohm/sq
     - 2.555
   * - route, Metal5, across to lna_stage2
     - Metal5
     - 3
     - 72
     - 24
     - 88 mohm/sq
     - 2.112
   * - route, Metal5, up to the lna_stage2 pin
     - Metal5
     - 3
     - 45
     - 15
     - 88 mohm/sq
     - 1.320
   * - **vcas2_mid to VCAS2** (1 rppd)
     -
     -
     -
     -
     -
     - **35.089**
   * - RMID2 top, Metal1 up to Metal2
     - Via1
     - 1
     - 0.5
     - 2 cuts
     - 9 ohm/cut
     - 4.500
   * - RMID2, Metal2 column to the track
     - Metal2
     - 0.5
     - 85.5
     - 171
     - 88 mohm/sq
     - 15.057
   * - RMID2, Via2 onto the track
     - Via2
     -
     -
     - 1 cuts
     - 9 ohm/cut
     - 9.000
   * - cut array off the VCAS2 track, Metal3 up to Metal5
     - Via3 to Via4
     - 0.6
     - 13.6
     - 33 cuts a level
     - 9 ohm/cut
     - 0.545
   * - route, Metal5, down the right of lna_bias
     - Metal5
     - 3
     - 87.1
     - 29
     - 88 mohm/sq
     - 2.555
   * - route, Metal5, across to lna_stage2
     - Metal5
     - 3
     - 72
     - 24
     - 88 mohm/sq
     - 2.112
   * - route, Metal5, up to the lna_stage2 pin
     - Metal5
     - 3
     - 45
     - 15
     - 88 mohm/sq
     - 1.320
   * - **vcas2_cap to VCAS2** (1 cap_cmim)
     -
     -
     -
     -
     -
     - **28.128**
   * - CCAS2 top plate, Metal2 column to the track
     - Metal2
     - 0.5
     - 34.9
     - 69.8
     - 88 mohm/sq
     - 6.142
   * - CCAS2 top plate, Via2 onto the track
     - Via2
     -
     -
     - 1 cuts
     - 9 ohm/cut
     - 9.000
   * - VCAS2 track, Metal3, CCAS2 to the cut array
     - Metal3
     - 0.6
     - 44
     - 73.3
     - 88 mohm/sq
     - 6.453
   * - cut array off the VCAS2 track, Metal3 up to Metal5
     - Via3 to Via4
     - 0.6
     - 13.6
     - 33 cuts a level
     - 9 ohm/cut
     - 0.545
   * - route, Metal5, down the right of lna_bias
     - Metal5
     - 3
     - 87.1
     - 29
     - 88 mohm/sq
     - 2.555
   * - route, Metal5, across to lna_stage2
     - Metal5
     - 3
     - 72
     - 24
     - 88 mohm/sq
     - 2.112
   * - route, Metal5, up to the lna_stage2 pin
     - Metal5
     - 3
     - 45
     - 15
     - 88 mohm/sq
     - 1.320

The cascode bases leave lna_bias at the cut arrays that lna_core.tcl draws on their tracks and
reach the stages through its routes, so each lna_bias path ends with that route. Every device
kind on a base carries its own copy of the route, which leaves out the drop that the divider's
and the clamps' currents cause in each other's path: under a blocker the clamps carry
milliamperes and the divider a few hundred microamperes. The stages' own decoupling capacitors
sit at their VCAS pins, beyond the route, as drawn.

The pad diodes' own rows are in the leaf. The ESD array's Metal1 to Metal4 bar from the diodes to
the pad pin (6.5 um by 44 um at 23 mohm/sq, 0.16 ohm end to end) and the TopMetal2 route to the
core pin (18 mohm) stay in xbus_pad of design/lna.spice, as its notes say, so nothing is counted
twice.

Emitter loop
~~~~~~~~~~~~

The drawn emitter loop runs from the Q1 emitters up their via straps into the plate and 19.3 um
across the plate from the array's centroid to the E pin, about 22 um out, with an equal return
in VSS taken as running beside it: about 44 um of loop. At 1 nH per mm of loop this is 0.04 nH. The
first drawing ran the emitter about 70 um up a 2 um Metal2 bar to an E pin above the array,
about 0.16 nH by the same rule. Magic extracts no inductance, so design/lna.spice keeps the
0.38 nH that the input match needs as two parts: xle, the coil alone, now 0.34 nH, and
xwire_e1_loop, the drawn loop of 0.04 nH, in series with xwire_e1, the drawn 0.076 ohm. The pin
stays at the middle of the array with eight devices, so the loop keeps its length. The loop
uses the coil model, so it carries that model's Q of 10 (0.06 ohm at 2.44 GHz) as well.

Results with the wiring counted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

All figures are ``signoff sim`` runs of 2026-12-21 on the extracted leaves (lna_atten,
lna_gain_drv and lna_clamp from their schematics), before the change at commit ccc0d4e (04:31)
and with the wiring counted at commit a447234 (05:25). The core_rf figures are from the flat
extraction of lna_core in signoff/lna_core.toml, which carries the new Le but no wiring
resistance.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - ccc0d4e
     - a447234
   * - rf hg_nf_db
     - tt
     - 2.510
     - 2.567
   * - rf hg_nf_db
     - slow
     - 3.576
     - 3.658
   * - rf hg_s21_db
     - tt
     - 20.73
     - 20.47
   * - rf hg_s21_db
     - slow
     - 17.92
     - 17.58
   * - rf hg_s11_db
     - tt
     - -19.44
     - -19.15
   * - rf hg_s11_db
     - slow
     - -13.52
     - -13.57
   * - rf lg_s11_db
     - tt
     - -19.14
     - -18.98
   * - rf lg_s11_db
     - slow
     - -13.80
     - -13.83
   * - pulse_ps pad_peak_v
     - tt
     - 3.681
     - 3.844
   * - pulse_ps ib1_peak_ma
     - tt
     - 1.183
     - 1.174
   * - pulse_nd pad_peak_v
     - tt
     - 3.670
     - 3.702
   * - pulse_nd ib1_peak_ma
     - tt
     - 0.193
     - 0.192
   * - core_rf hg_s21_db
     - tt
     - 20.45
     - 20.21
   * - core_rf hg_s11_db
     - tt
     - -23.41
     - -22.95

Every row of these benches is met at the corners run. The stage-1 base wiring, 0.51 ohm against
about 9 ohm in the first drawing, costs 0.028 dB of HG NF at tt and 0.038 dB at slow (the rf run
of 05:25 against one of 05:34 with that resistor shorted, both at a447234). The pad peak of the positive pulse rises
0.16 V because the pulse now crosses the up diodes' 0.33 ohm of collector rows. The fast and cold
corners and the crossings were not rerun with the wiring counted.

Noise-figure sizes drawn
~~~~~~~~~~~~~~~~~~~~~~~~

Commit 39a319c draws the sizes of the section "Stage-1 wiring and the noise figure": Q1 of eight
devices, Q3 of six, RDROP 34.77 um, RPAR 9.07 um, CDC 22.8 um, CEX 22.3 um, and in lna_bias
RREP1 as 16 and RREP2 as 12 rppd segments of 72.86 um (1165.76 um and 874.32 um against 1165.8 um
and 874.3 um) and REMIT2 as three rsil segments of 57.85 um. lna_core passes DRC and LVS (signoff
run of signoff/lna_core.toml, drc and lvs, 06:00), its planted fault still fails LVS, and its
area stays 278,450 um2. With the eight-row spine the stage-1 base wiring is 0.523 ohm (0.510
before), the Q1 emitter wiring 0.076 ohm (0.093), the stage-2 base wiring 1.964 ohm (2.125) and the
Q3 emitter wiring 0.178 ohm (0.200). The figures below are ``signoff sim`` runs of 2026-12-21 at
39a319c on the extracted leaves with the wiring counted (lna_atten, lna_gain_drv and lna_clamp from
their schematics), and core_rf on the flat extraction of lna_core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - tt
     - slow
   * - HG NF (dB)
     - rf, 06:05
     - 2.187
     - 3.098
   * - HG S21 (dB)
     - rf, 06:05
     - 20.24
     - 17.99
   * - HG / LG S11 (dB)
     - rf, 06:05
     - -22.02 / -23.26
     - -12.61 / -12.98
   * - Gain step (dB)
     - rf, 06:05
     - 15.50
     - 14.82
   * - Stage-1 base current, PS / ND (mA)
     - pulse_ps, pulse_nd, 06:08
     -
     - 1.566 / 0.393
   * - Pad peak, PS / ND (V)
     - pulse_ps, pulse_nd, 06:08
     -
     - 4.100 / 3.923
   * - HG S21 / S11, whole core (dB)
     - core_rf, 06:10
     - 20.11 / -30.82
     -

Every row of these benches is met at the corners run. HG NF is within 0.07 dB of the schematic
with the wiring allowance, and the PS base current at slow stays under the 1.6 mA aim. The fast
and cold corners, the crossings and the pulses at tt were not rerun on this drawing.

Trades and failures
~~~~~~~~~~~~~~~~~~~

Stage 2 as first drawn cost 0.6 dB of gain
  Its drawn wiring, 8.7 ohm to the Q3 bases on a 1 um Metal1 bar and 0.24 um straps, 1.8 ohm
  from the Q3 emitters to RE on 0.24 um-fed Metal2 straps and a Metal1 link, and 4.1 ohm to the
  Q4 collectors, took HG S21 from 20.85 dB to 20.22 dB at tt and from 17.84 dB to 17.29 dB at
  slow (rf runs of 04:46 and 04:48, the stage-2 resistors shorted in the second). The emitter
  part drove most of it, since it adds to RE and lowers the Q3 current from 2.01 to 1.93 mA.
  The redrawn stage 2 costs 0.095 dB at tt and 0.083 dB at slow (rf runs of 05:18 and 05:21 at
  commit e1f0d3a, the same comparison), and under 0.01 dB of NF.

Wide base wiring in stage 2 and a stacked OUT run in stage 1 cost gain
  A drawing with the Q3 base rows widened, a Metal1 to Metal5 base feed (1.0 ohm, 65 fF on the
  base against 37 fF before) and the stage-1 OUT run on Metal5 and TopMetal1 (1.4 ohm, 67 fF on
  the tank against 44 fF) gave HG S21 of 20.55 dB at tt and 17.45 dB at slow (rf run of 05:03).
  With narrow Q3 base rows, a Metal3 and Metal4 feed (50 fF) and the OUT run on Metal5 alone
  (6.9 ohm, 49 fF) it gave 20.72 dB and 17.78 dB (rf run of 05:10), with HG NF equal within
  0.003 dB. The lighter drawing was kept: the OUT run's resistance sits in series with the Q2
  collector current, where it costs little, while its capacitance detunes the tank.

Stage-1 base rppd moved away from its replica
  The first redraw put RB below the spine at the left of the array, about 40 um further from
  the replica chain in lna_bias that it is matched to. RB is back at the right edge facing the
  replica, and its base tie runs on Metal2 under the array to the foot of the spine. The extra
  base capacitance moved HG NF by 0.004 dB at tt (rf runs of 05:18 at e1f0d3a and 05:25 at
  a447234).

signoff wants the ports by name
  The first split renamed the port side of E, OUT and PAD. signoff refused it with
  "build/wiring/lna_stage1.spice needs a .subckt lna_stage1 with the ports IN OUT E FEED VB VCAS
  VDD VSS" (and the same for lna_esd with PAD VDD VSS). Ports now keep their names on the far
  side, as described above, and the Q1 emitter wiring moved to design/lna.spice.

OUT pin left on a floating Metal3 pad
  When the stage-1 OUT bar went from a Metal1 to Metal5 stack to Metal1 alone, its pin label
  stayed on a Metal3 rectangle that no longer touched the bar, and the leaf's match failed with
  "port OUT lacks 1 cap_cmim top plate, 1 npn13g2 collector, 1 rsil end". The pin now sits on the
  via stack at the top of the bar.

DRC with the new drawing
  A 1.5 um TopMetal1 strap to the CEX plate failed TM1.a (1.64 um) and is now 2.2 um. With Q3 at
  six devices the Via3 arrays of the emitter straps reached the plate's corners and failed M4.c1
  and V3.c1, so the straps stop at Metal3 and the plate draws its own Via3 0.3 um inside its
  edge. RBLEED's tie to the stage-2 mid bar crossed the VDD pad when the pad moved up with the
  Q3 count (M3.b, then M5.b on Metal5); RBLEED now sits between the mid bar and the collector bar
  and ties to the mid bar directly.

Stage-1 wiring and the noise figure
-----------------------------------

The extraction gives the stage-1 wiring no resistance. The redrawn stage 1 feeds base and
emitter from the middle of the Q1 array, and its design allows 2 ohm of base wiring (between the
DC block and RB node and the devices) and 0.5 ohm of emitter wiring (between Q1's emitters and
the E pin). Every figure below comes from ``signoff sim`` on the schematics (``--schematic``,
``--samples 0``) of 2026-12-21 between 04:30 and 05:20 UTC, with those two resistors inserted
as ideal resistors in a scratch copy of the stage-1 netlist that is never committed. CEX and QD
sit on the DC block's side of the base resistor and on the E pin's side of the emitter
resistor. The aims with the wiring counted are HG NF at most 2.4 dB at tt and 3.5 dB at the
worst corner, HG S21 at least 17 dB, S11 at most -12 dB in both modes, and a stage-1 base
current of at most 1.6 mA under both pulses.

With the wiring allowance the landed design read 2.58 dB at tt and 3.62 dB at slow, so it
missed both NF aims. Without the wiring it read -12.0 dB HG and -11.9 dB LG S11 at fast, which
missed the S11 aim.

Q1 from five to eight devices
  Q1 went from 5 to 8 devices of Nx = 10 at the same current density, with the bias ratio in
  lna_bias at 80 and RREP1 at 80 x R_B1 (592 kohm). RDROP went from 200 to 125 ohm to keep
  0.5 V across it. Ic1 rose from 2.41 to 3.78 mA at tt, and HG NF read 2.36 dB at tt and 3.31 dB
  at slow, with S11 at slow -14.2 dB. This met the NF aims on the schematic with 0.04 dB to spare
  at tt, which the extraction takes (2.42 dB on the schematic against 2.51 dB extracted for the
  landed design).

DC block at the base-current aim
  A 0.80 pF DC block (23.2 um) let Lb fall to 8.4 nH and read 2.22 dB at tt, but the PS pulse
  then drove 1.62 mA into the stage-1 base at slow, over the 1.6 mA aim. The block is 0.78 pF
  (22.8 um), which read 1.55 mA at slow with Lb at 8.6 nH. With Lb below 9 nH the input is
  capacitive at fast (-12.2 dB HG and -11.9 dB LG), so the S11 aim set Lb near 9.5 nH again.

CEX against Q1's own capacitance
  A larger CEX (1.3 pF, Lb 8.7 nH, Le 0.55 nH) read 2.65 dB at tt, 0.36 dB worse than 1.0 pF,
  because it lowers the stage's fT. A smaller CEX did the opposite: 0.75 pF with Lb 9.4 nH and
  Le 0.40 nH read 2.07 dB at tt and 2.89 dB at slow, with 1.57 mA of PS base current at slow.
  0.6 pF read 1.99 dB at tt but 1.64 mA at slow, over the base-current aim, because CEX also
  takes part of the pulse edge before Q1's base-emitter conducts. CEX is 0.75 pF. Lb 9.6 nH with
  Le 0.38 nH gave -12.8 dB at slow and -13.3 dB at fast, and Lb 9.5 nH with Le 0.38 nH centres
  the two.

HG IIP3 after the stage-1 gain rose
  The steps above raised HG S21 by about 3 dB, so the model's HG IIP3 at tt fell from -21.0 dBm
  (landed, no wiring) to -24.1 dBm. Each attempt below is the model bench at tt with the wiring
  allowance unless a corner is named.

  .. list-table::
     :header-rows: 1

     * - Stage 2 (devices, Ic3, RE) and RPAR
       - HG S21 (dB)
       - HG IIP3 (dBm)
       - Gain step, tt / slow (dB)
     * - 4, 2.0 mA, 20 ohm, 300 ohm
       - 24.4
       - -24.1
       -
     * - 6, 3.0 mA, 20 ohm, 300 ohm
       - 25.3
       - -22.9
       -
     * - 6, 3.0 mA, 20 ohm, 200 ohm
       - 23.1
       - -20.7
       -
     * - 6, 3.0 mA, 23 ohm, 200 ohm
       - 22.4
       - -19.9
       -
     * - 6, 3.0 mA, 20 ohm, 150 ohm
       - 21.3
       - -18.9 (-20.1 at cold)
       - 16.1 / 15.5
     * - 6, 3.0 mA, 23 ohm, 150 ohm
       - 20.6
       - -19.5 at cold
       - 15.3 / 14.8

  A stage-2 load of 120 ohm instead of 100 ohm moved the step by only 0.13 dB, because RL also
  loads RFOUT in LG. Stage 2 has six devices at 3.0 mA over 20 ohm (REMIT2 1.2 kohm and RREP2
  444 kohm in lna_bias for the ratio of 60), and RPAR is 140 ohm.

Model bench stalled with 24.5 ohm under stage 2
  With six stage-2 devices over 24.5 ohm the fit gave stage 2 a third-order term of 61 mA/V3
  (about zero for every other size), and the model's one-tone run (model_onetone.sp) ran for
  24 minutes without finishing, against about 16 s otherwise. A second run of those sizes was
  stopped after 2 minutes. The same term
  (60.8 mA/V3) came out of the final sizes at slow, with and without the wiring allowance, and
  both runs were stopped in the one-tone run, the first after 3 minutes. Five devices over 20 ohm
  (37 mA/V3) and six over 17 ohm (56 mA/V3) had not finished that run at slow after 90 s either,
  and were stopped. With that term set to zero by
  hand in a copy of the stalled deck, the one-tone run finished in 35 s, so the stall comes from
  the fitted stage-2 third-order term. At slow the more linear stage 2 compresses only 1.0 dB at
  the top of its 200 mV sweep, which leaves that term poorly fixed. The model bench was not
  changed, so the final sizes have no model figures at slow, and the model's S21 agreement row
  cannot run there until the bench bounds that term or sweeps stage 2 further.

Final sizes
  The final sizes with the wiring allowance (tt, slow, fast and cold, schematic) read the figures
  below. Power is from the power bench at tt and IIP3 from the model bench.

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - slow
       - fast
       - cold
     * - HG NF (dB)
       - 2.18
       - 3.03
       - 1.61
       - 1.83
     * - HG S21 (dB)
       - 20.88
       - 19.02
       - 21.58
       - 21.67
     * - HG / LG S11, worst in band (dB)
       - -25.6 / -25.5
       - -13.6 / -14.0
       - -13.1 / -12.8
       - -16.2 / -16.6
     * - Gain step (dB)
       - 15.90
       - 15.35
       - 16.59
       - 16.44
     * - Least K / mu, HG
       - 105 / 1.039
       - 146 / 1.061
       - 98 / 1.025
       - 100 / 1.042
     * - Least K / mu, LG
       - 353 / 1.053
       - 445 / 1.076
       - 336 / 1.038
       - 342 / 1.058
     * - Stage-1 base current, PS / ND (mA)
       - 1.33 / 0.42
       - 1.57 / 0.40
       - 1.27 / 0.33
       - 1.52 / 0.40
     * - HG IIP3, model (dBm)
       - -18.42
       - not run to the end
       - -18.85
       - -19.60

  HG supply power is 17.78 mW at tt (10.04 mW in LG). Ic1 is 3.82 mA and Ic3 3.01 mA at tt.

  The same benches without the wiring allowance read the figures below. The 0.5 ohm of emitter
  wiring, which the bias replica does not copy, takes 3 % of Ic1 at tt and 6 % at fast.

  .. list-table::
     :header-rows: 1

     * - Figure, no wiring
       - tt
       - slow
       - fast
       - cold
     * - HG NF (dB)
       - 2.05
       - 2.88
       - 1.49
       - 1.72
     * - HG S21 (dB)
       - 21.29
       - 19.32
       - 22.12
       - 22.11
     * - HG / LG S11, worst in band (dB)
       - -23.7 / -24.4
       - -13.5 / -13.9
       - -12.8 / -12.5
       - -15.6 / -15.9
     * - Gain step (dB)
       - 15.89
       - 15.35
       - 16.58
       - 16.44
     * - Least K / mu, HG
       - 101 / 1.039
       - 143 / 1.061
       - 92 / 1.025
       - 96 / 1.042
     * - Least K / mu, LG
       - 340 / 1.053
       - 431 / 1.076
       - 315 / 1.038
       - 329 / 1.058
     * - Stage-1 base current, PS / ND (mA)
       - 1.33 / 0.42
       - 1.57 / 0.40
       - 1.28 / 0.33
       - 1.52 / 0.40
     * - HG IIP3, model (dBm)
       - -18.84
       - not run to the end
       - -19.40
       - -20.00

  HG supply power without the wiring is 18.07 mW at tt (10.32 mW in LG).
  The total emitter inductance is 0.38 nH, which the coil in design/lna.spice carries until the
  drawn emitter loop is subtracted from it.

Power-up stalled at fast after the stage-2 resize
  With the resized stages, powerup runs at fast stopped with "timestep too small" in the
  stage-2 helper QHELP2 (at 48.5 us on the schematic, and at 31.4 us, as IREF comes up, on the
  extracted leaves after the closing trades below, run of 2026-12-21 07:09 UTC). Other runs of
  nearly the same circuit ran through, so the stall was numerical and came and went with small
  changes. The deck integrated with plain trap, chosen earlier because gear stalled at 105 C
  (see above). Two hand runs of the failing deck to 34 us, one with gear and one with trap
  damped by xmu=0.4, both passed 31.4 us. The deck now sets ``method=trap xmu=0.4``, which
  keeps trap's behaviour at the 105 C mode switch and damps the ringing that stalled QHELP2.
  The crossing runs and the CI run cover it at every corner.

NF budget by device
  The HG noise figure at tt, 2.22 dB (F - 1 = 0.669), split by device from the per-device output
  noise of ngspice's .noise (the rf deck of the CI run of bc73f1a, its HG noise instance alone,
  extracted leaves with their wiring, rerun by hand with the per-device summary on; the parts
  add to the total within 0.1 %), each referred to the 290 K source:

  .. list-table::
     :header-rows: 1

     * - Source
       - Share of F - 1
     * - Lb coil (9.8 nH, Q = 10)
       - 0.342
     * - Q1, Q2 and QD (npn13G2 noise, collector shot noise of Q1 the largest)
       - 0.185
     * - RPAR, the tank's 140 ohm rsil
       - 0.040
     * - stage 2 (mostly RE and RL)
       - 0.034
     * - RB, the 7.5 kohm base rppd
       - 0.019
     * - ESD array
       - 0.010
     * - Le coil and the drawn emitter loop
       - 0.010
     * - L1 coil
       - 0.009
     * - drawn base wiring of stage 1 (0.52 ohm)
       - 0.008
     * - pad, VDD and VSS buses
       - 0.004
     * - other stage-1 resistors and device substrate resistors
       - 0.004
     * - attenuator and output switch
       - 0.002
     * - Q1 emitter wiring (0.076 ohm)
       - 0.001

  Against the budget of the first drawn design (F - 1 = 0.744 on the schematic without wiring:
  Lb 0.32, Q1 0.28, the tank's rsil 0.04, L1 0.02, RB 0.017, Le 0.014), Q1 of eight devices
  takes a third off the device noise, and the redrawn wiring adds only 0.009. Lb remains half of
  the total, because the DC block that the base-current row allows keeps it near 10 nH.

Settling figure read the recovery after the LG burst
  The powerup bench measured the settling of VB1 as its last rise through 99 % of its value at
  39 us, over the whole run. With the stepped bursts and the tank pull, VB1 dips later in the
  run and last rises through that level near 46 us, when the LG burst starts, so the crossing runs
  of 2026-12-21 07:43 UTC read about 16 us instead of the start-up after IREF. The measurement now ends at 39 us, before the first burst and mode change. A
  one-source deck with two rising crossings confirmed that ngspice's rise=last honours from and
  to.

Closing trades on the extracted leaves
  With the output switch in place and the wiring counted, three aims were short on the
  extracted leaves (rf, pulse_ps and pulse_nd at the four corners, 2026-12-21 06:38 to 07:06
  UTC). Each was bought back with one change, in this order:

  .. list-table::
     :header-rows: 1

     * - Change
       - Why
       - Before
       - After
     * - RL 100 to 125 ohm (lna_stage2, rsil 2 um by 34.77 um)
       - the output switch took 1 dB of HG S21
       - HG S21 16.83 dB at slow
       - 17.34 dB at slow
     * - CDC 0.78 to 0.73 pF (cap_cmim 22 um square)
       - the PS base current passed the 1.6 mA aim
       - 1.66 mA at slow, 1.60 mA at cold
       - 1.53 mA at slow, 1.50 mA at cold
     * - Lb 9.5 to 9.8 nH
       - the smaller block moved the input match up in frequency
       - LG S11 -11.67 dB at fast
       - -12.88 dB at fast

  After the three changes rf reads HG NF 2.22 dB at tt and 3.14 dB at slow, HG S21 17.31 dB at
  slow, S11 -12.88 dB worst (LG, fast) and a gain step of 16.28 to 17.21 dB (extracted leaves,
  2026-12-21 07:10 UTC). With the tank pull added (the entry "Tank pull in low gain"), rf reads
  HG NF 2.22 dB at tt and 3.14 dB at slow, HG S21 17.15 dB at slow, S11 -12.86 dB worst (LG,
  fast) and a gain step of 17.38 to 18.15 dB (four corners, 2026-12-21 07:43 UTC), so the project's
  aims for NF, HG S21 and S11 hold together on the extracted leaves with the wiring counted.
