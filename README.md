# dit_twogain_lna

dit_twogain_lna is a 2.4 GHz low-noise amplifier with two gains for the receiver of an
industrial wireless sensor chip, on IHP SG13G2. It is a two-stage npn13G2 cascode with its own
low-capacitance ESD network: dual stacked diodes at the RF pad and an RC-triggered rail clamp.
High gain (HG) uses both stages. Low gain (LG) turns stage 2's input device off and routes
stage 1 through a switched rsil pi attenuator to the output, for use near a strong transmitter.
Its main figure is the noise figure with the ESD network in place.

The circuit is a first cut at transistor level. Every figure below comes from ngspice runs of
the schematic netlists. Nothing is drawn or extracted yet, and the model, the gain controller
and its flow are not built (see [Status](#status)).

## Block diagram

```
              VDD                         VDD                      VDD
               |                           |                        |
             [L1 4 nH]                   [RL 100]               lna_clamp
               |                           |                    (RC 1 us, hv inverter,
RFIN --+--[Lb 10.25 nH]--lna_stage1--+--lna_stage2--+-- RFOUT    12 mm hv NMOS)
 pad   |                 Q1/Q2        |   Q3/Q4      |               |
       |                 cascode      |   cascode    |              VSS
    lna_esd              0.70 pF DC   +--lna_atten---+
  2 + 2 stacked           block          (switched rsil pi)
  npn13G2 diodes          |                    ^ BYP_ON, BYP_ONB
                        [Le 0.37 nH]           |
                          |             lna_gain_drv <-- S2_EN, BYP_EN (1.2 V)
                         VSS                   | S2_ON
IREF --> lna_bias --> VB1, VB2, VCAS1, VCAS2 (S2_ON low turns Q3 off)
```

The coils are lumped models (design/lna_coil.spice): L with a fixed series R for Q = 10 at
2.44 GHz, so they add no damping above the band. The drawn core, lna_core, will hold lna_esd,
lna_stage1, lna_stage2 and lna_bias.

## Results

Rows of the specification, from `signoff run signoff/lna.toml` on the schematic at the corners
tt, slow (ss, wcs, 2.375 V, 105 C), fast (ff, bcs, 2.625 V, -40 C) and cold (ss, wcs, 2.375 V,
-40 C). The pulse rows come from the same decks run by `signoff sim` at each corner
(tests/test_pulse.py), because signoff does not judge them yet (signoff/pending says why).

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| HG S21 at 2.44 GHz | >= 14 dB | 21.7 dB | 19.4 dB | slow |
| HG NF with ESD, 290 K | <= 4.5 dB | 2.71 dB | 3.86 dB | slow |
| HG S11, 2.400 to 2.4835 GHz | <= -10 dB | -21.9 dB | -12.5 dB | fast |
| LG S11, 2.400 to 2.4835 GHz | <= -10 dB | -21.8 dB | -12.5 dB | fast |
| Gain step HG - LG | 14 to 20 dB | 17.0 dB | 16.7 / 18.1 dB | slow / cold |
| HG K, 0.1 to 20 GHz | > 1 | 9020 | 7200 | slow |
| HG mu, 0.1 to 20 GHz | > 1 | 1.040 | 1.025 | fast |
| LG K, 0.1 to 20 GHz | > 1 | 937 | 801 | fast |
| LG mu, 0.1 to 20 GHz | > 1 | 1.054 | 1.039 | fast |
| Pad peak, 0.5 A PS pulse (compact-model estimate) | <= 4.5 V | 3.17 V | 3.45 V | cold |
| Pad peak, 0.5 A ND pulse (compact-model estimate) | <= 4.5 V | 3.14 V | 3.40 V | cold |
| Stage-1 base current, PS pulse | <= 2 mA | 1.13 mA | 1.34 mA | cold |
| Stage-1 base current, ND pulse | <= 2 mA | 0.18 mA | 0.21 mA | cold |
| Supply power, HG | <= 20 mW at tt | 11.9 mW | | |
| Largest npn13G2 abs(Vce) at 2.625 V, power-up, both modes, largest inputs | <= 1.5 V | 1.40 V | 1.43 V | fast |
| Clamp current on a 10 us supply ramp | <= 10 uA | 5.4 uA | 6.6 uA | cold |
| HG S21 over mismatch (10 samples, tt) | >= 14 dB | | 21.1 dB | sample 10 |
| Gain step over mismatch (10 samples, tt) | 14 to 20 dB | | 16.3 / 17.8 dB | |
| abs(Vce) over mismatch (5 samples, tt, 2.625 V) | <= 1.5 V | | 1.40 V | sample 3 |

Records: LG S21 4.7 dB, LG NF 3.27 dB, ESD capacitance at the pad 581 fF (686 fF at slow),
pad leakage 0.020 nA at 2.625 V and 105 C, stage-1 reverse Vbe under ND 0.56 V (0.61 V at cold),
LG supply power 6.7 mW, Ic1 2.47 mA and Ic3 2.00 mA. With both enables high (the mode change),
K is at least 37 and mu at least 1.017 over the four corners. The records are from the same
run at tt unless a corner is named.

The least mu of each mode lies at 0.1 GHz, where the output coupling capacitors make the output
look nearly open (abs(S22) near 0.98), so mu is close to 1/abs(S22). The output is passive there,
so mu stays above 1, but the margin is small.

The pulse figures run the npn13G2 model beyond its stated range: on the flat top of the pulse
the line drives 0.53 A, which is 3.1 mA per Nx in the 17-device diodes.

![S21 and S11 over the corners](doc/lna_sparams.png)

The plot is drawn by tools/plot_sparams.py from the Touchstone files of the rf runs.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | RF input pad and ESD node, 0 V DC through the source |
| RFOUT | out | RF output into 50 ohm, AC coupled |
| VDD, VSS | supply | 2.5 V +-5 %, and ground |
| VDDD | supply | 1.2 V +-10 % logic supply of the level shifters |
| IREF | in | 50 uA reference current, sunk from the pin |
| S2_EN | in | 1.2 V, stage 2 on (HG) |
| BYP_EN | in | 1.2 V, attenuator path on (LG) |

HG is S2_EN = 1 and BYP_EN = 0, LG is S2_EN = 0 and BYP_EN = 1. The largest input is -30 dBm in
HG and -15 dBm in LG. Above those levels a collector can exceed the 1.5 V Vce limit at 2.625 V.

## Getting started

You need the project's sign-off command `signoff`, ngspice, xschem, python3 and make, and the
IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. Only a run that ends in SIGNOFF PASS is signed
off. Two commands cover the normal work, and each sets up what it needs (the leaf netlists from
the schematics, and a Python environment in .venv from requirements.txt):

```
make tb MODE=hg CORNER=tt     # S21, S11, NF, K and mu of one mode at one corner, and its Touchstone file
make check                    # the tests, then signoff run signoff/lna.toml
```

`make check` is the test command that CI runs (.ci/run).

## Commands

| Command | What it does |
|---|---|
| `make tb MODE=hg\|lg CORNER=tt\|slow\|fast\|cold [TEMP=-40]` | rf bench through `signoff sim`; figures and lna_MODE.s2p in build/tb/ |
| `make pulse POLARITY=ps\|nd [CORNER=...]` | 0.5 A, 100 ns pulse into RFIN; PS grounds VSS and floats VDD, ND grounds VDD and floats VSS |
| `make netlists` | leaf netlists from design/*.sch with xschem |
| `make test` | pytest: measurement code, NF known answers, resistor noise, pulse limits |
| `make check` | `make test`, then `signoff run signoff/lna.toml` |
| `make layout`, `make extract`, `make model`, `make datasheet` | not built yet; they stop with a message |

An unknown MODE, CORNER, POLARITY or a TEMP that is no number stops the command with a message
before anything runs.

## Benches

Plain ngspice decks in tb/. The rf deck instantiates the IP five times (HG, LG and both enables
high for S-parameters, HG and LG for noise), and tb/rf.py turns its output into figures.

| Bench | Prints | Run time at tt |
|---|---|---|
| rf | S21, S11, NF, step, K and mu of both modes, Ic1 and Ic3 | 23 s |
| esd_cap | ESD capacitance and conductance at the pad | 1 s |
| pulse_ps, pulse_nd | pad peak, base current, reverse Vbe, pad slope | 13 s each |
| power | HG and LG supply power | 24 s |
| powerup | abs(Vce) of every npn13G2 through the ramp, the late IREF, both modes and the largest inputs | 52 s |
| clamp_ramp | clamp current on a 10 us ramp | 1 s |
| leak | pad leakage | 1 s |
| bias, gain_drv | block checks of lna_bias and lna_gain_drv, judged by no row | |

Times are wall-clock times of one `signoff sim` run on this machine. The whole `signoff run`
took under 3 minutes on 8 cores.

Bench conditions: the 50 ohm source and load are noiseless, and NF is F = 1 + S_out /
(4 k 290 K 50 ohm abs(H)^2) with H the gain from the source EMF, so it is referred to 290 K at
every corner. The pad model is 80 fF in series with 2 ohm to VSS. IREF is a 50 uA sink, and
S2_EN and BYP_EN are driven through sg13g2_inv_1 cells on VDDD. The powerup bench ramps VDD and
VDDD in 10 us, brings IREF 20 us later, switches from HG to LG make-before-break, and applies
the largest input of each mode.

## Files

| Folder | Contents |
|---|---|
| design/ | leaf schematics (*.sch), lna_coil.spice, lna_core.spice, lna.spice |
| tb/ | benches and the rf post script |
| tests/ | pytest tests; decks they write in tests/cases |
| tools/ | plot scripts |
| signoff/ | lna.toml, the locked limits copy lna.limits.toml, and pending |
| doc/ | design notes, the design review table, plots |


## Status

signoff/pending lists every row and part that is open, and `signoff run` prints it. In short:
the pulse rows are met but signoff cannot judge their decks, the Verilog-A model, the gain
controller with its testbench and flow, the layout and its extraction, the mode-change bench,
the datasheet and the planted faults are not built, and the ESD array adds 686 fF at the slow
corner against the plan's 0.6 pF budget.

The clamp's trigger inverter trips near VDD/3 rather than VDD/4, because VDD/4 lies at the
NMOS threshold. The clamp stays off on a 10 us ramp at every corner and stays on for about
0.5 to 0.8 us after a pulse edge.
