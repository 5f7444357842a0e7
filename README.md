# dit_twogain_lna

dit_twogain_lna is a 2.4 GHz low-noise amplifier with two gains for the receiver of an
industrial wireless sensor chip, on IHP SG13G2. It is a two-stage npn13G2 cascode with its own
low-capacitance ESD network: dual stacked diodes at the RF pad and an RC-triggered rail clamp.
High gain (HG) uses both stages. Low gain (LG) turns stage 2's input device off and routes
stage 1 through a switched rsil pi attenuator to the output, for use near a strong transmitter.
Its main figure is the noise figure with the ESD network in place.

The core (both cascodes, the DC block, the bias and the ESD array) is drawn in Magic and
extracted. The extraction gives no resistance to a wire on an npn13G2 net, so layout/wiring.py
splits every RF net and cascode base on an npn13G2 at its drawn wiring and inserts the
resistance computed from the drawn widths and lengths, and every row of signoff/lna.toml is
signed off on those netlists. The attenuator, the gain driver and the rail clamp are still simulated from their schematics. In LG
an output switch in lna_atten disconnects stage 2 and an AC-coupled pull de-Qs the stage-1 tank,
so LG takes inputs up to -5 dBm and draws less than HG. Stiff cascode dividers and diode clamps
from VDD hold the cascode bases (VCAS1 always, VCAS2 while stage 2 runs) when a blocker
saturates the cascodes, and a switched termination loads stage 2 while its output switch is
open, so HG holds -5 dBm, and the levels below it that were run, and so does the amplifier
through each gain change, until the controller has changed to LG. The gain controller lna_gain_ctrl (SystemVerilog)
sequences the two modes and never turns stage 2 on while LG is the target. It runs in the loop of the power-up
bench through ngspice's d_cosim. Strong inputs are checked from the operating point of each
state by short held-tone benches.
A behavioural Verilog-A model, fitted from block benches at each corner, carries the linearity
records. The datasheet, doc/datasheet.md, and its plots were built by `make plots` and
`make datasheet` in the clone of the CI run named under Results, from its build/signoff
folders, with the datasheet generator and the pending list of that commit, as the datasheet's
first line records. The layout picture was drawn from the same layout.

## Block diagram

```
              VDD                         VDD                           VDD
               |                           |                             |
             [L1 4 nH]                   [RL 125]                    lna_clamp
               |                           |                         (RC 1 us, hv inverter,
RFIN --+--[Lb 9.8 nH]---lna_stage1--+--lna_stage2--[MS2]--+-- RFOUT   12 mm hv NMOS)
 pad   |                 Q1/Q2        |   Q3/Q4     HG    |               |
       |                 cascode      |   cascode         |               VSS
    lna_esd              0.73 pF DC   +--switched rsil pi-+
  2 + 2 stacked           block       |   LG
  diodes, 6 x Nx=10         |       tank pull    lna_atten holds MS2, the stage-2
                        [Le 0.38 nH]  (LG, AC)  termination MTERM, the pi, the tank
                          |                     pull and the 8 pF output coupling
                          |                                  ^ BYP_ON, BYP_ONB
                         VSS             lna_gain_drv <-- S2_EN, BYP_EN (1.2 V)
                                               | S2_ON
IREF --> lna_bias --> VB1, VB2, VCAS1, VCAS2 (S2_ON low turns Q3 off; stiff dividers,
                      and diode clamps from VDD on VCAS1, and on VCAS2 while stage 2 runs)
```

The coils are lumped models (design/lna_coil.spice): L with a fixed series R for Q = 10 at
2.44 GHz, so they add no damping above the band. The drawn core, lna_core, holds lna_esd,
lna_stage1, lna_stage2 and lna_bias. Each ESD diode is six npn13G2 of Nx = 10, the smallest
array that keeps the pad at or below 4.0 V on the schematic at every corner. The esd_cap bench
reads 209 fF added at the pad at tt on the schematic (`signoff sim` during the array trade) and
283 fF on the extracted lna_esd with its drawn pads and bars (the CI run below). The trade of
array size against capacitance, pad peak and NF is in doc/design_notes.rst.

## Results

Rows of the specification from `signoff run signoff/lna.toml` in the CI run of .ci/run on a
clean clone of commit 8cb0907 (2026-12-24, started 04:08 UTC), with lna_esd, lna_stage1,
lna_stage2 and lna_bias extracted from their layouts, the RF nets of the first three and the
cascode bases split at their drawn wiring, and lna_atten, lna_gain_drv and lna_clamp from their schematics, at the
corners tt, slow (ss, wcs, 2.375 V, 105 C), fast (ff, bcs, 2.625 V, -40 C) and cold (ss, wcs,
2.375 V, -40 C). Mismatch rows are fixed-seed samples at tt. The core row is from
`signoff run signoff/lna_core.toml` in the same CI run, with the whole core extracted flat
(without the wiring split).

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| HG S21 at 2.44 GHz | >= 14 dB | 19.7 dB | 17.1 dB | slow |
| HG NF with ESD, 290 K | <= 4.5 dB | 2.25 dB | 3.18 dB | slow |
| HG S11, 2.400 to 2.4835 GHz | <= -10 dB | -23.8 dB | -12.9 dB | slow |
| LG S11, 2.400 to 2.4835 GHz | <= -10 dB | -25.5 dB | -12.8 dB | fast |
| Gain step HG - LG | 14 to 20 dB | 17.4 dB | 17.4 / 18.1 dB | fast / cold |
| HG K, 0.1 to 20 GHz | > 1 | 101 | 94 | fast |
| HG mu, 0.1 to 20 GHz | > 1 | 1.035 | 1.026 | fast |
| LG K, 0.1 to 20 GHz | > 1 | 607 | 607 | tt |
| LG mu, 0.1 to 20 GHz | > 1 | 1.123 | 1.079 | fast |
| Pad peak, 0.5 A PS pulse (compact-model estimate) | <= 4.5 V | 3.84 V | 4.10 V | slow |
| Pad peak, 0.5 A ND pulse (compact-model estimate) | <= 4.5 V | 3.70 V | 3.94 V | cold |
| Stage-1 base current, PS pulse | <= 2 mA | 1.04 mA | 1.20 mA | slow |
| Stage-1 base current, ND pulse | <= 2 mA | 0.33 mA | 0.38 mA | cold |
| Supply power, HG | <= 20 mW at tt | 19.1 mW | | |
| Largest npn13G2 abs(Vce) at 2.625 V, power-up, late IREF and mode changes, no input | <= 1.5 V | 1.377 V | 1.446 V | slow (Q1) |
| Clamp current on a 10 us supply ramp | <= 10 uA | 5.4 uA | 6.6 uA | cold |
| HG S21 over mismatch (10 samples, tt) | >= 14 dB | | 19.4 dB | sample 5 |
| Gain step over mismatch (10 samples, tt) | 14 to 20 dB | | 17.0 / 17.9 dB | samples 1 / 4 |
| abs(Vce) over mismatch, powerup (5 samples, tt, 2.625 V) | <= 1.5 V | | 1.382 V | sample 5 |
| Model against transistors, HG S21 at 2.44 GHz (model) | <= 1 dB | 0.036 dB | 0.036 dB | tt |
| Controller testbench failures (Icarus) | 0 | 0 | | |
| Controller unknown outputs in the reset cases (Icarus) | 0 | 0 | | |
| Controller flow: routing and DRC violations | 0 | 0 | | |
| Controller flow: setup slack, slow library, 5 % derate | >= 0 ns | 49.08 ns | | |
| Controller flow: hold slack, fast library, 5 % derate | >= 0 ns | 0.13 ns | | |
| HG S21, whole core extracted flat (tt, slow, fast) | >= 14 dB | 19.5 dB | 16.8 dB | slow |

The base current is the compact model's junction current of Q1, without the current that
charges its junction capacitances, so the current at the base terminal is higher, most of all in
ND.

Rows of the project's own in the same run, at 2.625 V. The strong-input rows hold a 2.44 GHz tone
from the operating point of one state, 60 ns in each state, and stop it at once on a whole
cycle (section "Benches"):

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| Stage-2 current when BYP_EN falls, controller in the loop | >= 90 % | 99.4 % | 99.2 % | cold |
| abs(Vce), -5 dBm in HG, a blocker before the controller reacts | <= 1.5 V | 1.447 V | 1.452 V | fast, cold (QUP2) |
| abs(Vce), -10 dBm in HG | <= 1.5 V | 1.410 V | 1.413 V | cold (QUP2) |
| abs(Vce), -5 dBm in HG, then the change to LG | <= 1.5 V | 1.447 V | 1.453 V | cold (Q4) |
| abs(Vce), -20 dBm in HG, then the change to LG | <= 1.5 V | 1.379 V | 1.380 V | cold (QUP2) |
| abs(Vce), -5 dBm in LG (also a reset) | <= 1.5 V | 1.447 V | 1.453 V | fast (QUP2) |
| abs(Vce), -5 dBm with both enables high, then BYP_EN falls | <= 1.5 V | 1.447 V | 1.453 V | fast (QUP2) |
| abs(Vce), -15 dBm with both enables high, then BYP_EN falls | <= 1.5 V | 1.390 V | 1.392 V | fast (QUP2) |
| abs(Vce), -15 dBm in LG, then S2_EN rises | <= 1.5 V | 1.390 V | 1.449 V | slow (Q3) |
| abs(Vce), -5 dBm in LG over mismatch (5 samples, tt) | <= 1.5 V | | 1.453 V | sample 5 |
| VCAS1 with 1 mA drawn, HG | >= 1.7 V | 1.808 V | 1.751 V | cold |
| VCAS2 with 1 mA drawn, HG | >= 1.55 V | 1.690 V | 1.623 V | cold |

Each mode's VDD current at 2.625 V, records of the same run (settled from the powerup bench,
under the largest input from the strong-input bench):

| Mode | Settled, tt | Settled, corners | Largest input | Under it, tt | Under it, corners |
|---|---|---|---|---|---|
| HG | 7.73 mA | 7.57 to 7.95 mA | -5 dBm | 19.7 mA | 13.3 to 26.7 mA |
| LG | 4.74 mA | 4.57 to 4.90 mA | -5 dBm | 10.7 mA | 7.3 to 16.2 mA |

LG draws about 3 mA less than HG at every corner, because stage 2 is off and the tank pull is
AC-coupled, so it draws no DC. Under a blocker both modes draw more, because Q1 rectifies the
tone and the cascode clamps source the saturated cascodes' base current.

The largest abs(Vce) under a strong input is on QUP2, the up-stack ESD diode next to VDD, in
most cases at -5 dBm, on Q4 at cold through the change to LG (1.453 V), and on Q3 at slow while
stage 2 wakes with -15 dBm present (1.449 V). With no input the powerup bench reads 1.446 V on
Q1 at slow when IREF arrives, because the VCAS1 clamp lifts VCAS1 at 105 C (design notes,
section "Blockers in every state"). Stretch rows and records from the model in the same run: HG IIP3 is
-17.8 dBm at tt and -18.7 dBm worst (cold), which meets the -20 dBm stretch row at every corner.
LG IIP3 is -3.9 dBm at tt and -7.1 dBm worst (fast), which meets the -8 dBm stretch row. The
input 1 dB compression point is -26.7 dBm in HG and -10.7 dBm in LG at tt (-27.8 dBm in HG at
cold and -12.6 dBm in LG at slow, the worst). At slow the fitted stage 1 leaves LG with almost no
third-order term, so the model's LG IIP3 there (4.7 dBm) is not a useful figure. LG compresses well below its largest input, so
the -5 dBm level is the level at which every npn13G2 stays within 1.5 V, not a linear range.

Records from the same run, at tt unless a corner is named: LG S21 2.32 dB (-0.54 dB at slow to
3.56 dB at fast), LG NF 3.25 dB (4.78 dB at slow), ESD capacitance at the pad 283 fF (251 to
320 fF over the corners, with the drawn pads and bars), pad leakage 0.018 nA at 2.625 V and
105 C, stage-1 reverse Vbe under ND 0.63 V (0.72 V at cold), Ic1 3.95 mA and Ic3 3.02 mA. With
both enables high (the change to HG) K is at least 180 and mu at least 1.074 over the four
corners, because the output switch is open while BYP_EN is high. lna_core is 907 um by 307 um
(278,450 um2).

The least mu of each mode lies near 0.1 GHz, where the output coupling capacitor makes the
output look nearly open, so mu is close to 1/abs(S22). The output is passive there, so mu stays
above 1, but the HG margin is small (1.026 at fast).

The pulse figures run the npn13G2 model beyond its stated range: on the flat top of the pulse
the line drives 0.52 A, which is 8.7 mA per Nx in the six-device diodes. They include the drawn
bus resistances (0.18 ohm each for the pad, VDD and VSS buses) and the drawn wiring of the
diode rows (0.33 ohm to the up diodes, 0.07 ohm to the down diodes), which Magic does not
extract.

The crossing corners (slow and cold, fast and hot at low supply, passives against transistors,
and the two design review cases) were run on the extracted leaves with their wiring
(`make crossings JOBS=4`, 2026-12-21 22:15 UTC, commit f0642ab with the cascode bench added to
the crossings): 81 runs, none failed, no row of the limits file missed. The cascode rows, stated
at 2.625 V, were run only at each crossing's own supply, where VCAS1 and VCAS2 with 1 mA drawn
fall below their limits at several crossings. doc/crossings.rst holds the figures. The
strong-input bench is not run at the crossings. The crossings were not rerun on the stiff
cascode dividers, the stage-2 termination, the 4 pF stage-1 CCAS and the counted cascode-base
wiring.

The mode-change record (doc/mode_change.csv, `make mode`, 2026-12-21 12:54 UTC, at the commit
that brought the new controller sequence) runs each change with a -40 dBm tone. A reset in LG
shows no dip. Each change shows a notch 0.8 to 2.9 ns long where the paths swap, 4.6 to
11.8 dB deep from HG to LG and 6.6 to 19.5 dB deep from LG to HG. It predates the cascode
clamps, the AC-coupled tank pull, the stiff cascode dividers, the stage-2 termination and the
5 kohm MS2 gate feed, and was not rerun for them. The linearity records in
doc/linearity.rst are from `make twotone` (2026-12-22 21:27 UTC) and `make linearity`
(21:32 UTC) on this circuit. On transistors at tt the 3:1 intercepts are -18.7 and -18.9 dBm in
HG and -4.7 and -4.6 dBm in LG, so the model lies 1.1 to 1.3 dB above in HG and 1.0 to 2.6 dB
above in LG.

![S21 and S11 over the corners](doc/lna_sparams.png)

The plot is drawn by tools/plot_sparams.py from the Touchstone files of the rf runs of that CI
run, on the extracted leaves with their wiring.

## Layout

![lna_core](doc/lna_core_layout.png)

lna_core places the four leaves: lna_esd at the top left with the 20 um TopMetal2 pad, VDD and
VSS buses, lna_stage1 on the left, lna_bias in the middle and lna_stage2 on the right. The
stage-1 reference device QREF1 sits beside the Q1 array in the same orientation, the replica
rppd chain starts beside the stage-1 base rppd, and the Q1 array has a dummy at each end. The
picture is drawn by tools/plot_layout.py. In the CI run, lna_core, which holds every leaf, has
zero DRC errors in the kit's KLayout deck and matches design/lna_core.spice in LVS.

Both stages feed their input devices from the middle of the array on wide stacked metal, with the
emitters under a Metal3 and Metal4 plate. The drawn resistance of every RF net and cascode base on an
npn13G2 is counted in what signoff/lna.toml simulates. The wiring table, the emitter loop and the runs that
measured them are in the section "RF wiring of the drawn leaves" of the design notes.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | RF input pad and ESD node, 0 V DC through the source |
| RFOUT | out | RF output into 50 ohm, AC coupled |
| VDD | supply | 2.5 V +-5 % |
| VSS | supply | ground. Every figure assumes that VSS is the same node as the ground of the RF source and load. Inductance between them adds to the stage-1 emitter coil, and no run covers it. |
| VDDD | supply | 1.2 V +-10 % logic supply of the level shifters |
| IREF | in | 50 uA reference current, sunk from the pin |
| S2_EN | in | 1.2 V, stage 2 on (HG) |
| BYP_EN | in | 1.2 V, attenuator path on (LG) |

HG is S2_EN = 1 and BYP_EN = 0, LG is S2_EN = 0 and BYP_EN = 1. The largest input is -5 dBm in
both modes, and through each change of mode. The rows run HG at -5 and -10 dBm at every
corner, and a ladder of levels from -15 to -5 dBm at cold (design notes, section "Blockers
through the mode changes") holds at every level; the other corners were not run on a ladder. In HG that level
is held until the controller has changed to LG: the controller needs 2 to 3 edges of its clock
(125 to 190 ns) plus the time of the detector that drives GAIN, and `make blocker` holds -5 dBm
in HG for 400 ns at every corner. Under a blocker the cascodes saturate in the troughs of the
swing and their bases draw milliamperes. The cascode dividers are stiff (about 0.6 kohm on
VCAS1 and 1.2 kohm on VCAS2), so that VCAS1 holds where the clamp does not yet conduct and VCAS2
recovers in about 10 ns when the change to LG cuts stage 2, and diode clamps from VDD
(eight npn13G2 on VCAS1 through 10 ohm, four on VCAS2 through a PMOS that is on only with
stage 2) hold the bases under the largest input. While BYP_EN is high, MS2 is open and MTERM in
lna_atten terminates stage 2's output with about 100 ohm, so with both enables high stage 2
swings no more than in HG. In LG an AC-coupled pull in lna_atten de-Qs the stage-1 tank, so Q2 and stage 2
see less swing, without drawing current from VDD. The level is set by the ESD up diodes,
which hold the supply plus the pad's negative peak between them, and at cold by Q4 through the
change to LG, while VCAS2 recovers from the blocker.

The gain controller rtl/lna_gain_ctrl.sv drives S2_EN and BYP_EN from 1.2 V logic:

| Pin | Direction | Function |
|---|---|---|
| CLK | in | 16 MHz clock |
| RST_N | in | asynchronous reset, active low; release it no sooner than 1 us after IREF is applied |
| GAIN | in | 1 requests HG, 0 requests LG; synchronised inside |
| S2_EN, BYP_EN | out | to the amplifier pins of the same names |
| READY | out | 1 while the requested gain is in force |

GAIN passes a two-flop synchroniser. To LG, BYP_EN rises and S2_EN falls on the same clock
edge, because the output switch MS2 cuts stage 2 on that edge anyway. To HG, S2_EN rises first and BYP_EN falls 48 cycles
(3.0 us) later, because stage 2 takes 1.6 us to turn on at the cold corner. A request for LG
during that count drops S2_EN at once. Reset holds LG (S2_EN low, BYP_EN high, READY high), and
the synchroniser reads LG while RST_N is low. After the release the controller stays in LG with
GAIN low, or goes to HG through the same 48 cycles with GAIN high. Stage 2 is therefore never on
while LG is the target.

## Getting started

You need the project's sign-off command `signoff`, ngspice (with its d_cosim code model and
Icarus shim), xschem, Magic, KLayout, Icarus Verilog, OpenVAF, Yosys, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, python3 and make, and the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`. Only a run that ends in SIGNOFF PASS
is signed off. Two commands cover the normal work, and each sets up what it needs (the leaf
netlists from the schematics, the layout of the core, and a Python environment in .venv from
requirements.txt):

```
make tb MODE=hg CORNER=tt     # S21, S11, NF, K and mu of one mode at one corner, and its Touchstone file
make check                    # the tests, then signoff run on signoff/lna.toml and signoff/lna_core.toml
```

`make check` is the test command that CI runs (.ci/run).

## Commands

| Command | What it does |
|---|---|
| `make tb MODE=hg\|lg CORNER=tt\|slow\|fast\|cold [TEMP=-40]` | rf bench through `signoff sim` on the extracted leaves; figures and lna_MODE.s2p in build/tb/ |
| `make pulse POLARITY=ps\|nd [CORNER=...] [TEMP=...]` | 0.5 A, 100 ns pulse into RFIN; PS grounds VSS and floats VDD, ND grounds VDD and floats VSS |
| `make netlists` | leaf netlists from design/*.sch with xschem |
| `make layout` | the core's cells from the Magic Tcl scripts in layout/, with the kit's devices from its KLayout PCells, in build/layout |
| `make wiring` | Magic's netlists of lna_esd, lna_stage1 and lna_stage2 with their RF nets split at the drawn wiring, into build/wiring (layout/wiring.py), each checked against its schematic by `signoff extract` |
| `make extract` | `make wiring`, then the extraction and LVS of lna_core (`signoff extract`) into build/extracted/lna_core.spice, with the LVS verdict |
| `make crossings [JOBS=2]` | every bench at the crossing corners on the extracted leaves with their wiring, JOBS runs at a time, outside CI (doc/crossings.rst) |
| `make model CORNER=...` | the model bench at one corner: block benches, fit, the model against the transistors' HG S21, IIP3 and P1dB |
| `make linearity` | two-tone and compression sweeps of the fitted model in both modes at every corner, into doc/linearity.rst |
| `make twotone` | two-tone run of the whole amplifier on transistors at tt in both modes, outside CI |
| `make mode [CORNER=...]` | output dip of each gain change with the controller in the loop, at every corner or one, into doc/mode_change.csv; outside CI |
| `make blocker [CORNER=...]` | the strong-input bench holding -5 dBm in HG for 400 ns, at every corner or one, into build/signoff/lna.blocker; outside CI, 12 to 17 min a run |
| `make logic` | the controller's self-checking testbench in Icarus |
| `make flow` | the controller through the kit's stock OpenROAD flow, in build/flow |
| `make rtl` | the controller compiled for Icarus, which the powerup and mode benches load |
| `make plots` | the S-parameter, NF and pulse plots of doc/ from the last signoff run |
| `make datasheet` | doc/datasheet.md from the last signoff runs of both configurations, which must both have ended in SIGNOFF PASS, and the committed plots |
| `make test` | pytest: measurement code, NF known answers, resistor noise, device probes, model fit, datasheet |
| `make all` | everything the two configurations read: the leaf netlists, the Python environment, the layout, the wiring netlists and the controller for Icarus |
| `make check` | `make test` and `make all`, then `signoff run` on both configurations |

Run `make all` before a bare `signoff run`, because the configurations read the netlists,
the layout, the wiring netlists and the compiled controller but build none of them. A target rebuilds only what is
out of date, and a failed step keeps the last good netlist, GDS or figures in place.

An unknown MODE, CORNER or POLARITY, a TEMP outside the models' range of -40 to 125 C, or a
PDK_ROOT that is unset or holds no ihp-sg13g2 kit stops the command with a message before
anything runs. `make datasheet` writes only from runs of both configurations that ended in
SIGNOFF PASS, and otherwise stops with a message and leaves doc/datasheet.md as it was.

## Benches

Plain ngspice decks in tb/. The rf deck instantiates the IP five times (HG, LG and both enables
high for S-parameters, HG and LG for noise), and tb/rf.py turns its output into figures. An
extracted leaf renumbers npn13G2 that share all three nets, so the rf and pulse decks find the
devices of Q1 and Q3 by their nets in the run's netlist (tb/find_devices.py) before they sum
their currents.

| Bench | Prints | Run time at tt |
|---|---|---|
| rf | S21, S11, NF, step, K and mu of both modes, Ic1 and Ic3 | 41 s |
| esd_cap | ESD capacitance and conductance at the pad | under 1 s |
| pulse_ps, pulse_nd | pad peak, base current, reverse Vbe, pad slope | 24 and 20 s |
| power | HG and LG supply power | 48 s |
| powerup | abs(Vce) of every npn13G2 through the ramp, the late IREF and both modes, with lna_gain_ctrl in the loop and no input; stage-2 current at each fall of BYP_EN; settled VDD current of each mode | 25 s |
| strong | abs(Vce) of every npn13G2 under a 2.44 GHz tone held from one state's operating point and stopped at once, with the points a cycle, the VDD current under the tone and the drift of stage 1's mid node | 142 s (HG, -5 dBm), 115 s (HG, -10 dBm), 242 s (HG to LG, -5 dBm), 72 s (HG to LG, -20 dBm), 103 s (LG), 259 s (both to HG, -5 dBm), 100 s (both to HG, -15 dBm), 97 s (LG to both) |
| cascode | VCAS1 and VCAS2 unloaded and with 1 mA drawn from each in HG, and VCAS2 in LG, on lna_bias alone | 1 s |
| clamp_ramp | clamp current on a 10 us ramp | 1 s |
| leak | pad leakage | 2 s |
| core_rf (signoff/lna_core.toml) | HG S21 and S11 at 2.44 GHz with the whole core extracted flat, probing ports only | 7 s |
| model (command, model/bench.py) | block benches, fit, model against the transistors' HG S21, model IIP3 and P1dB of both modes | 50 s |
| logic (command, rtl/run_logic.sh) | failures of the controller's self-checking testbench, unknown outputs in its reset cases | 2 s |
| flow (command, flow/run.sh) | routing and DRC violations, setup slack (slow library) and hold slack (fast library) with a 5 % derate | 112 s |
| bias, gain_drv | block checks of lna_bias and lna_gain_drv, judged by no row | |
| twotone, mode | records outside CI (`make twotone`, `make mode`), judged by no row | 12 min; 10 to 26 min a run |
| strong, case 6 | -5 dBm held 400 ns in HG, outside CI (`make blocker`) | 12 to 17 min a run |

Times are wall-clock times of one run at tt in the CI run named under Results, taken from its
run folders, while seven other runs shared the 8 cores. Each of the rf deck's five operating
points needs gmin stepping and takes 12 to 15 s on its own. The core_rf and logic times are from
earlier runs.

Bench conditions: the 50 ohm source and load are noiseless, and NF is F = 1 + S_out /
(4 k 290 K 50 ohm abs(H)^2) with H the gain from the source EMF, so it is referred to 290 K at
every corner. The pad model is 80 fF in series with 2 ohm to VSS. IREF is a 50 uA sink, and
S2_EN and BYP_EN are driven through sg13g2_inv_1 cells on VDDD. The powerup bench ramps VDD and
VDDD in 10 us and brings IREF 20 us later. lna_gain_ctrl runs in Icarus through d_cosim, clocked
at 16 MHz, and drives the amplifier's enables through sg13g2_buf_1 cells on VDDD. Its reset is
released 1 us after IREF is up, and GAIN goes from HG to LG and back. The strong-input bench
(tb/strong.sp) starts from the operating point of one state with VDD at 2.625 V, ramps a
2.44 GHz tone in over 4 ns, holds each state 60 ns, stops the tone at once on a whole cycle and
follows the recovery for 150 ns. Its cases in CI are HG at -5 and -10 dBm (a blocker before the
controller reacts), HG at -5 and -20 dBm through the change to LG, LG at -5 dBm (the state that a
reset holds), both enables high at -5 and -15 dBm through the fall of BYP_EN, and LG at -15 dBm
through the rise of S2_EN. A sixth case, run by `make blocker`, holds -5 dBm in HG for 400 ns. The enables
come through sg13g2_buf_1 cells with the edges that lna_gain_ctrl gives them. The hold is three
and a half times the 2 % settling of the stage-1 bias under -5 dBm at fast, reads up to 6 mV
below a long hold in LG (design notes, section "Strong inputs"), and read the same peak as the
400 ns hold in HG at tt and fast (section "Blockers in every state"). The cascode bench loads
VCAS1 and VCAS2 with 1 mA with IREF at 50 uA and S2_ON high, a point on the clamps' curve that
the dividers alone cannot reach.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. Its first
lines say that it is a deliberate test bug. The figures are those of the faulty copy at the four
corners in the CI run named under Results.

| Fault | Slip | Caught by |
|---|---|---|
| clamp_m1 | the clamp NMOS multiplier typed as m=1 instead of m=12 | pad_peak_ps (5.1 to 6.1 V) |
| gain_drv_s2_on | lna_gain_drv takes S2_ON from the wrong side of its level shifter, so stage 2 is off in HG | s21_hg (-37.0 to -33.8 dB), and model_s21_agreement (52.4 to 57.6 dB) because the model's block benches set S2_ON themselves |
| ctrl_break_before_make | on the way to HG the controller drops BYP_EN on the edge on which S2_EN rises | logic_failures (24863) |
| ctrl_reset_both_on | reset loads both enables high and READY low instead of LG | logic_failures (1052) |
| core_vb2_via | the via stack that lands VB2 on lna_stage2 left out | LVS of lna_core |
| atten_s2_gate | the gate feed of MS2 in lna_atten labelled BYP_ON instead of BYP_ONB, so stage 2's output switch opens in HG | gain_step (-0.2 to 2.5 dB) |
| bias_clamp2_gate | the gate of MCLAMP2, the switch of the VCAS2 clamp, on S2_ON instead of S2_OFF in the schematic and the layout, so the clamp is open in HG | vcas2_loaded (-0.97 to -0.59 V) |

## Files

| Folder | Contents |
|---|---|
| design/ | leaf schematics (*.sch), lna_coil.spice, lna_core.spice (the four leaves, also the LVS netlist of the core), lna.spice (the IP, with the drawn bus resistances and wiring) |
| layout/ | Magic Tcl scripts, one for each leaf and one for lna_core, their drawing helpers, the KLayout script that makes the kit's devices, and wiring.py, which splits the leaves' RF nets and cascode bases at their drawn wiring |
| tb/ | benches (vce.inc is the Vce list that powerup and strong share), the rf post script, the device finder and the crossing runs |
| rtl/ | lna_gain_ctrl.sv, its self-checking testbench and the script that runs it |
| flow/ | the controller's OpenROAD-flow-scripts configuration, constraints and run script |
| model/ | lna.va, the fit and its bench (bench.py, fit.py, decks/), the linearity sweeps and the two-tone post script |
| tests/ | pytest tests; decks and tables they write in tests/cases, planted faults in tests/faults |
| tools/ | plot scripts, the datasheet generator and the mode-change recorder |
| signoff/ | lna.toml, lna_core.toml, the locked limits copy lna.limits.toml, and pending |
| doc/ | datasheet, design notes, the design review table, the crossing runs, the linearity records, the mode-change record, plots |

## Status

Both configurations end in SIGNOFF PASS in the CI run named under Results. Every row of the
specification is built, and every binding row is met at every corner and over mismatch on the
extracted leaves with their drawn RF and cascode-base wiring. Every strong-input row of the project's own is met
at every corner at 2.625 V and over mismatch. The seven planted faults are caught.
signoff/pending, which `signoff run` prints, holds five rows of the project's own:

| Item | State |
|---|---|
| scr_clamp | the SCR-based rail clamp, which the specification leaves to later work; the MOS clamp stands |
| lg_largest_input | LG takes -5 dBm, not the 0 dBm aimed. With the up stack's mid node set from the measured split (the fourth recorded attempt), 0 dBm reads 1.521 V at fast and 1.516 V at cold, because QUP1 and QUP2 hold the supply plus the pad's negative peak between them |
| lg_s21_spread | LG S21 spans 4.1 dB over the corners, not the 1.5 dB aimed. The series switches' on-resistance at slow sets most of it, and the best of three recorded designs (1.28 dB, with wider switches) costs 1.1 dB of HG S21 at slow, below the 17 dB aim |
| hg_blocker_reaction_row | HG holds -5 dBm for 400 ns at every corner in `make blocker` (1.446 to 1.452 V), but one such run takes 12 to 17 minutes, so the CI row holds 60 ns |
| hg_blocker_ceiling_row | the highest HG input held is taken from runs outside the rows (-3 dBm holds at every corner, -1 dBm at tt and slow but not at fast and cold, on the ESD up diodes), not from a row |

The project's own aims met on the extracted leaves with the wiring counted: HG NF at most 2.4 dB at tt
and 3.5 dB at the worst corner, HG S21 at least 17 dB, S11 at most -12 dB in both modes, and the
stage-1 base current at most 1.6 mA in both pulse polarities. HG IIP3 from the model meets the
-20 dBm stretch row at every corner. HG holds LG's largest input (-5 dBm), and the
lower levels that were run, until the controller has changed to LG, the amplifier holds it through each gain change, and LG
draws less than HG at every corner.

The tightest Vce figures are 1.449 to 1.453 V: QUP2 at -5 dBm at fast and cold, Q4 through the
change to LG at cold, and Q3 while stage 2 wakes at slow. The crossing runs in doc/crossings.rst
predate the stiff cascode dividers, and their tightest figure (Q1 at 1.496 V at fast_hot_low
when IREF arrives) was not rerun. Power-down, the SCR clamp and the 2 kV figures are the next step.

The clamp's trigger inverter trips near VDD/3 rather than VDD/4, because VDD/4 lies at the
NMOS threshold. The clamp stays off on a 10 us ramp at every corner and stays on for about
0.5 to 0.8 us after a pulse edge.

QREF1, the stage-1 reference device in lna_bias, sits beside the third of the eight Q1 rows in
the same orientation, not beside the middle row, so that the replica resistor chain stays
beside RB (design notes, section "RF wiring of the drawn leaves").

The whole CI run (.ci/run on a clean clone of 8cb0907 with an empty HOME) took 19 min 17 s on
8 cores with nothing else running. The checks of signoff/lna.toml took 872 s (spec) and 230 s
(planted faults), and the 37 strong-input runs 5319 s of one thread each. The commit after
8cb0907 holds the README, the datasheet and plots built from that run.
