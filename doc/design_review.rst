Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases by hand and with the kit's model cards, and reported the faults below, each with
its failing case. A second reading of the plan added cases S1 to S3, the review of the first
circuit added C1 to C5, the review of the steps after it added T1 to T5, the review of the
work beyond the specification added U1 to U5, the review of the Vce bench added V1 to V9, and
strong-input runs of the landed design added W1 and W2.
The table keeps the fix
that went into the design and the bench or test that covers each finding. Where the covering
run belongs to a part that is not built yet, the entry says so, and signoff/pending lists it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pi attenuator alone does not set the gain step: the low-gain path loads the L1 tank,
       and a stage-2 trickle current adds in antiphase at RFOUT, so the step leaves 14 to 20 dB.
     - high
     - Q3 is off in low gain (VB2 pulled to VSS) and Q4 runs on its mid-node bleed, so stage 2
       passes no signal. Stage 2 has a 20 ohm emitter resistor, sized with the switches and the
       pi for a step near 17 dB.
     - rf at every corner and over mismatch (step_db); the crossing run in low gain with the pi
       shorted (doc/crossings.rst).
   * - R2
     - A coil model whose Q is capped off band adds loss from 5 to 20 GHz and can pass K and mu
       while the real circuit oscillates.
     - medium
     - lna_coil is L with a fixed series R for Q = 10 at 2.44 GHz.
     - rf K and mu rows, both modes, every corner.
   * - R3
     - 200 fF of ESD and 2.4 V per stack at 0.5 A cannot both hold within the model's range.
     - medium
     - lna_esd is sized against the capacitance it adds (6 devices of Nx = 10 per diode, see C3)
       and the input match is designed against pad plus ESD. The pulse figures are compact-model
       estimates at 8.7 mA per Nx.
     - esd_cap at every corner; pulse_ps and pulse_nd at every corner on the extracted leaves.
   * - R4
     - The stage-1 base rppd drops enough at low beta that a plain 50:1 mirror gives 1.3 mA at
       slow instead of 2.5 mA.
     - medium
     - The beta helper feeds each reference device through a replica of the stage's base
       resistor (375 kohm and 300 kohm rppd).
     - rf prints ic1_ma and ic3_ma at every corner (2.44 to 2.48 mA and 2.00 mA).
   * - R5
     - In low gain, stage 1 alone sets IIP3, about -14 dBm, short of the -8 dBm stretch row.
     - low
     - Stated as expected. Reaching -8 dBm needs attenuation ahead of Q1, which costs NF. The
       hand estimate proved pessimistic: the model reads -6.8 to +3.8 dBm over the corners and
       the transistor two-tone at tt -4.3 dBm (3:1 at -30 dBm per tone). Stage 1 expands
       slightly before it compresses, and its third-order terms partly cancel (IM3 slope 2.45
       on the transistors, doc/linearity.rst).
     - model (iip3_lg_dbm) at every corner; make twotone at tt.
   * - R6
     - The up-stack diode next to VDD takes the whole supply in reverse, since collector-substrate
       leakage pulls its mid node to the pad. A signed Vce would read -2.6 V and pass.
     - high
     - The up stack's mid node is held at VDD/2 by two 1.36 Mohm rhigh carrying 0.9 uA, over
       700 times the 105 C leakage. vce_max takes abs(Vce) over every npn13G2.
     - powerup (vce_max_v, ESD devices included) at every corner and over mismatch; leak.
   * - R7
     - With IREF absent, cascode bases that follow the reference leave every HBT off and put
       about 2.6 V across the cascodes.
     - high
     - VCAS1 and VCAS2 come from rppd dividers of VDD with two diode-connected npn13G2, and every
       cascode mid node has a 90 kohm bleed (about 12 uA). IREF arrives 20 us after VDD in the
       powerup bench.
     - powerup at every corner and over mismatch; bias bench with IREF absent.
   * - R8
     - With tau of 1 to 2 us and a VDD/2 trigger, the clamp gate follows a 10 us ramp far enough
       to draw 1 to 130 mA.
     - high
     - tau near 1 us and a skewed trigger inverter. The trip point came out at about VDD/3
       (0.86 V at 2.5 V), because VDD/4 lies at the NMOS threshold.
     - clamp_ramp at every corner (4.6 to 6.6 uA).
   * - R9
     - Under the pulses the stage-1 base is overdriven both ways: Ib above 2 mA and a reverse
       Vbe of 2.5 to 4 V.
     - high
     - DC block 0.70 pF, a 1.0 pF capacitor across Q1's base and emitter that takes most of the
       edge current, and a diode-connected npn13G2 clamp across base and emitter.
     - pulse_ps and pulse_nd at every corner (ib1_peak_ma, vbe_rev_v, pad_slope_v_ns), judged by
       signoff run.
   * - R10
     - During a mode change both paths are on and can cancel, and a reset taken in low gain drops
       the bypass before stage 2 has settled.
     - medium
     - The dip is to be bounded and recorded; reset goes through the same sequence. The state
       with both enables high runs through rf.
     - rf both_k_min and both_mu_min at every corner. The mode bench and the controller are not
       built yet.
   * - R11
     - An instance temp= on the source resistor does not set its noise temperature, so NF at
       105 C reads low.
     - high
     - Noiseless source and load, and NF = 1 + S_out / (4 k 290 K Rs abs(H)^2).
     - tests: a through line at 105 C reads 0.00 dB and a matched 3 dB pad at 105 C reads
       3.62 dB; rppd and rsil make 4kTR noise.
   * - R12
     - 20 dB of high gain at tt does not leave 17 dB at slow, because the tank detunes and
       stage-1 Gm falls.
     - medium
     - HG aims above 20 dB at tt, and the L1 tank is de-Q'd with a 300 ohm rsil and an explicit
       0.70 pF capacitor.
     - rf at slow; the crossing run at 105 C with bcs capacitors (doc/crossings.rst).
   * - S1
     - The Vce row was measured with no RF signal. The largest input swings the stage-1 tank and
       can take Q2 past 1.5 V.
     - high
     - The largest inputs are stated as -30 dBm in high gain and -15 dBm in low gain. The powerup
       bench applies each after settling. The stage-1 drop resistor is 200 ohm and the stage-2
       cascode node has 0.5 pF.
     - powerup at every corner and over mismatch (vce_max_v at most 1.43 V).
   * - S2
     - Extraction leaf by leaf never tests the wiring between leaves inside lna_core, such as the
       ESD rails and the pad-to-Lb bus, which the extracted rows need.
     - high
     - The leaves are extracted one by one, and the wiring between them (TANK1, RFIN) and the
       drawn pad, VDD and VSS bus resistances sit in design/lna.spice (see T4). lna_core has its
       own configuration of kind analog, with HG S21 on the flat extraction of the whole core.
     - every row on the extracted leaves; signoff/lna_core.toml (s21_hg_core).
   * - S3
     - On bleed current alone the cascode window is about 0.05 V, not 0.3 V, with a resistive
       divider.
     - high
     - Each VCAS divider has two diode-connected npn13G2, so VCAS follows Vbe over temperature.
     - bias bench at -40 C and 105 C with IREF absent and stage 2 off; powerup at every corner.
   * - C1
     - The pulse decks model an unpowered chip and use no corner supply, so signoff did not judge
       the pulse rows.
     - medium
     - The locked rows now say that the chip is unpowered in the pulse test, and signoff judges
       them at every corner. The stand-in test of the same limits was removed.
     - pulse_ps and pulse_nd rows in signoff run.
   * - C2
     - Every leaf schematic was a grid of symbols with a label on each pin and no wire, and four
       were written by scripts.
     - medium
     - Every leaf is redrawn by hand with wires, signal left to right, VDD at the top and VSS at
       the bottom. The writer scripts are gone. Each redrawn leaf netlists to the same devices,
       parameters and nets as before.
     - a comparison of the sorted device lines of each leaf before and after the redraw.
   * - C3
     - The ESD array was sized from the model's 3 mA per Nx rather than against the capacitance it
       adds: 581 fF at tt and 686 fF at slow, of which about 9 fF per pad-side up device goes
       straight to the substrate and is not halved by the stack.
     - high
     - The trade of devices per diode and of the pad-side terminal arrangement against added
       capacitance, pad peak, base current and NF is in the design notes. Six devices of
       Nx = 10 per diode keep the pad at or below 4.0 V on the schematic at every corner and add
       209 fF at tt (schematic). On the schematic with Le at 0.37 nH, HG NF at tt fell from
       2.71 dB to 2.40 dB.
     - esd_cap, pulse_ps, pulse_nd and rf at every corner.
   * - C4
     - The wide sweep ended at 19.95 GHz, one decade step short of 20 GHz, and the post script
       accepted it.
     - low
     - The sweep starts at 20 GHz / 10^(93/40) so that its last point is 20 GHz, and rf.py
       requires the sweep to reach 20 GHz.
     - tests/test_rf.py (a sweep one step short fails).
   * - C5
     - The least mu (1.02 to 1.04) sits at 0.1 GHz, where the output coupling capacitor leaves
       RFOUT nearly open.
     - low
     - Kept above 1 on the extracted leaves at every corner, so RFOUT gets no added termination.
       The margin is stated in the README.
     - rf mu rows at every corner on the extracted leaves.
   * - T1
     - On an extracted core, probes of inner nets through a flat cell and of parallel npn13G2
       (Q1's five, Q3's four) by name are ngspice errors that void every run.
     - high
     - The four leaves are extracted one by one, so their nets keep their names. The rf and pulse
       decks find Q1 and Q3 by their nets in the run's netlist (tb/find_devices.py). The deck on
       the flat core probes its ports only.
     - every bench on the extracted leaves; tests/test_find_devices.py.
   * - T2
     - A flat lna_core hides the leaves that esd_cap and the model's benches instantiate alone.
     - high
     - Follows from T1: the leaves stay listed cells with their own layouts.
     - esd_cap on the extracted lna_esd; the model bench's block benches on the extracted
       leaves.
   * - T3
     - A patch to a drawn leaf's schematic changes no simulated netlist, and stretch rows catch no
       fault.
     - high
     - The circuit faults target blocks still simulated from their schematics and binding rows.
       The clamp NMOS typed as m=1 fails pad_peak_ps. lna_gain_drv taking S2_ON from the wrong
       side of its level shifter turns stage 2 off in HG, which fails s21_hg, and the model,
       whose block benches set S2_ON themselves, no longer agrees (model_s21_agreement). The
       layout fault targets the LVS of lna_core.
     - the [[fault]] entries of signoff/lna.toml and signoff/lna_core.toml.
   * - T4
     - Magic gives npn13G2 wires no resistance, so a drawn ESD bus of about 1 ohm passes unseen.
     - high
     - The pad, VDD and VSS bus resistances (0.18 ohm each, from the drawn widths and the kit's
       sheet resistance) sit in design/lna.spice between the pad, the ESD array and the clamp.
     - pulse_ps and pulse_nd at every corner.
   * - T5
     - Stage 2 takes 770 ns to turn on at tt but 1625 ns at cold, and nothing in CI ran the
       controller with the transistors. A count sized from 0.8 us drops BYP_EN 0.4 us early at
       cold, and a reset taken in LG that forces HG drops the bypass while stage 2 is still off.
     - high
     - lna_gain_ctrl holds the bypass for 48 cycles of the 16 MHz clock (3.0 us, 1.8 times the
       cold turn-on) before BYP_EN falls. Reset holds LG (see V1), and a release with GAIN high
       heads for HG through the same count. The powerup bench runs
       the controller through d_cosim at every corner, and the project row
       s2_current_at_bypass_off requires stage 2 at 90 % of its current or more at each fall of
       BYP_EN. The bench releases RST_N 1 us after IREF is up, as the datasheet asks, because
       before IREF neither stage carries current.
     - powerup at every corner (s2_current_at_bypass_off); the logic testbench's reset cases;
       the mode bench (make mode).
   * - U1
     - A larger DC block fails the base-current row. At slow the PS pulse gives 1.37 mA with a
       0.69 pF block and 6.51 mA with a 3 pF block and Lb of 4.5 nH, because once Q1's
       base-emitter conducts CEX takes only CEX times the change in Vbe and cannot carry the edge.
     - high
     - The DC block is sized from the base-current row first: 0.73 pF, which keeps the PS base
       current at or below the 1.6 mA aim at every corner (0.78 pF read 1.66 mA at slow). The noise figure is bought from the
       wiring (stage 1 redrawn with its base and emitter fed from the middle of the Q1 array),
       from Ic1 (Q1 of eight devices at about 3.9 mA) and from CEX (0.75 pF), each a recorded
       trade in the design notes.
     - pulse_ps and pulse_nd at every corner (ib1_peak_ma); rf at every corner (hg_nf_db).
   * - U2
     - Holding the base current to 2 mA at 1.33 A (2 kV HBM) needs a DC block of 0.34 pF or less,
       which costs more NF than the specification allows.
     - high
     - The 1.33 A figures are recorded, not designed for. This belongs to the next step
       (power-down, the SCR clamp and the 2 kV records), which is not built yet.
     - not run yet: the 1.33 A PS and ND records of the next step.
   * - U3
     - No trigger-diode string both blocks 2.625 V at 105 C within the power-down budget and
       fires below 4.5 V at -40 C.
     - high
     - The SCR clamp is to be attempted at most three times with each failing case recorded.
       This belongs to the next step and is not built yet; the MOS clamp stands and scr_clamp
       stays in signoff/pending.
     - not run yet: the SCR attempts of the next step.
   * - U4
     - An SCR cannot meet latch-up, the pad rows and the Vce row together: a holding voltage above
       the supply puts the pad near 5 V, a stiff supply keeps a latch on, an npn13G2 as its npn
       sees the whole supply, and pnpMPA's collector is the substrate.
     - high
     - As U3, in the next step, with a latch-up bench of the project's own. Not built yet.
     - not run yet: the latch-up bench of the next step.
   * - U5
     - The project's own extraction splits the nets by which tb/find_devices.py finds Q1 and Q3,
       so the finder stops and every rf and pulse row fails as a check that cannot run.
     - medium
     - layout/wiring.py keeps the schematic's name on the device side of every split of an inner
       net (base, emitter). signoff requires a leaf's ports to keep their names, so on a port net
       the devices take a node of their own, and the Q1 emitter wiring to the E pin sits in
       design/lna.spice, where Q1 keeps the nets mid, base and E (signoff/pending,
       wiring_port_nets).
     - rf, pulse_ps and pulse_nd on the wiring netlists at every corner; tests/test_find_devices.py
       (a split netlist, a netlist cut off mid-line, and the output of layout/wiring.py).
   * - V1
     - A strong input while both enables are high puts Q4 above 1.5 V (1.573 V at tt and
       1.674 V at fast with -5 dBm held at 2.625 V), and the controller passed through that state
       on every change to LG, on a reset and after every reset release.
     - high
     - lna_gain_ctrl never turns stage 2 on while LG is the target. Reset holds LG (S2_EN low,
       BYP_EN high), the change to LG drops S2_EN on the edge on which BYP_EN rises, and a
       request for LG during the settling count drops S2_EN at once. Both enables are high only
       on the way from LG to HG.
     - the logic testbench, which asserts S2_EN low whenever LG is the target, reset included;
       the planted fault ctrl_reset_both_on (logic_failures); the strong-input rows
       vce_strong_hg_to_lg, vce_strong_lg_to_both and vce_strong_both_to_hg at every corner;
       the mode-change record (make mode).
   * - V2
     - A blocker that arrives in HG drives Q2 to 1.71 V at -10 dBm within 7 to 9 ns, long before
       the controller reaches LG.
     - high
     - lna_bias clamps VCAS1 to VDD with eight diode-connected npn13G2 through 10 ohm, and
       VCAS2 with four through a PMOS that is on only with stage 2, so the cascode bases hold
       under the saturated cascodes' base current. HG holds -5 dBm, the LG level, in the sign-off
       row for 60 ns and in ``make blocker`` for 400 ns, the controller's 125 to 190 ns plus the
       detector with margin. Three recorded attempts (design notes, section "Blockers in every
       state"). The 400 ns case and the HG ceiling are not CI rows (signoff/pending,
       hg_blocker_reaction_row and hg_blocker_ceiling_row), because one 400 ns run takes about
       25 minutes.
     - vce_strong_hg at every corner; vcas1_loaded and vcas2_loaded (cascode bench); the planted
       fault bias_clamp2_gate (vcas2_loaded); ``make blocker`` at every corner, outside CI.
   * - V3
     - Power-down as planned leaves the tank pull and the HOLD divider on.
     - high
     - Belongs to the power-down step, which is not built yet.
     - not run yet: the power-down current bench of that step.
   * - V4
     - Power-down dividers sized for leakage alone lag a 10 us supply ramp.
     - medium
     - Belongs to the power-down step, which is not built yet.
     - not run yet: powerup with EN low through the ramp, in that step.
   * - V5
     - The powerup bench could not be extended. Its 13 runs took most of the sign-off time, and
       a held tone costs about 3 s of run time a nanosecond.
     - high (CI)
     - powerup keeps the supply ramp, the late reference and the mode changes with the
       controller in the loop, without RF and with a 20 ns maximum step. Strong inputs run as
       short decks (tb/strong.sp), each from one state's operating point. The corner rows of
       powerup share the 2.625 V supply, so the bench runs nine times instead of thirteen.
     - the seconds of each check and bench of the CI run, in the design notes.
   * - V6
     - The powerup bench held each strong level 25 ns and stepped it down gently. Held 500 ns and
       stopped at once, -5 dBm in LG reads Q2 0.1 V higher.
     - medium
     - The strong-input bench holds each state 60 ns, three and a half times the 2 % settling of
       the bias nodes that set an npn13G2's voltage, stops the tone at once on a whole cycle and
       watches the recovery for 150 ns.
     - vce_strong_lg at every corner and over five mismatch samples; the other strong-input
       rows at every corner.
   * - V7
     - LG draws more than HG (8.39 against 7.27 mA at tt at 2.625 V), and no mode's current is
       stated.
     - low
     - Each mode's VDD current is a record row at every corner at 2.625 V, settled (powerup)
       and under the largest input (strong). The tank pull is AC-coupled through a 2 pF cmim, so
       it still de-Qs the tank in LG but draws no DC, and LG now draws about 3 mA less than HG.
       Removing the pull altogether failed LG at -5 dBm at slow (Q3) and cold (Q2).
     - idd_hg, idd_lg, idd_hg_largest_input, idd_hg_blocker and idd_lg_largest_input.
   * - V8
     - LG at 0 dBm was called out of reach before the up stack's mid-node divider was set from
       the measured split.
     - medium
     - The attempt was made: R1/R2 = 1.086 puts up_mid 54 mV below half the supply, equalising
       QUP1 and QUP2 at fast. 0 dBm then reads 1.513 V at fast and 1.507 V at cold, because the
       two devices hold the supply plus the pad's negative peak (3.023 V at fast) between them,
       so no ratio reaches 0 dBm with the specified ESD stack. The divider is kept because it
       lowers the -5 dBm figure at fast. lg_largest_input stays in signoff/pending with four
       recorded attempts.
     - the strong-input bench in LG at 0 dBm at every corner and five mismatch samples (hand
       runs, design notes); vce_strong_lg and its mismatch row at -5 dBm.
   * - V9
     - signoff/pending held a row marked as a limit of the sign-off command although nothing in it
       was unmet, and the mode-change, two-tone and linearity records described the circuit
       before the output switch and the tank pull.
     - low
     - The row left signoff/pending, and its explanation stays in the design notes. The three
       records were rerun on this circuit.
     - signoff/pending as CI prints it; doc/mode_change.csv, doc/linearity.rst and the README,
       each naming its run.
   * - W1
     - Q4 reached 1.66 to 1.71 V at cold under -5 dBm through the change to LG and with both
       enables high.
     - high
     - Stage-2 termination MTERM while MS2 is open, 5 kohm MS2 gate feed, stiffer VCAS2 divider.
     - vce_strong_hg_to_lg_at_minus5, vce_strong_both_to_hg_at_minus5.
   * - W2
     - Q2 reached 1.54 V at cold in HG at -10 dBm, where the VCAS1 clamp barely conducts.
     - low
     - VCAS1 divider at 1.8 kohm, 4 pF local CCAS, cascode-base wiring counted.
     - vce_strong_hg_at_minus10; the cold ladder in the design notes.
