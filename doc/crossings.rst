Crossing runs
=============

dit_twogain_lna is signed off at four corners: tt, slow (ss, wcs, 2.375 V, 105 C), fast (ff,
bcs, 2.625 V, -40 C) and cold (ss, wcs, 2.375 V, -40 C). They move the devices and the passives
together, while the specification's ranges (VDD 2.5 V +-5 %, -40 to 105 C, and the kit's corner
libraries for MOS, res, cap and hbt) also allow crossings that those four never reach. Before
the corners count as closed, every bench of every block is run once at each crossing, outside
CI, and each figure is judged against the rows of the specification. This page tells you how to
run the crossings and gives the results.

Crossings
---------

MOS is the process corner of both MOS libraries, and res, cap and hbt are the kit's corner
libraries of the resistors, capacitors and npn13G2. VDDD (1.2 V +-10 %) is taken low wherever
VDD is low, as at the CI corners slow and cold. The corners tt and slow of CI are run again with
the rf bench alone, so that you can compare the design review cases with them.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 6 6 6 8 8 8 24

   * - No.
     - Corner name
     - MOS
     - res
     - cap
     - hbt
     - VDD, V
     - VDDD, V
     - Temp., C
     - Case
   * - 1
     - slow_cold
     - ss
     - wcs
     - wcs
     - wcs
     - 2.375
     - 1.08
     - -40
     - slow and cold, equal to the CI corner cold
   * - 2
     - fast_hot_low
     - ff
     - bcs
     - bcs
     - bcs
     - 2.375
     - 1.08
     - 105
     - fast and hot at low supply. powerup runs at 2.625 V too
   * - 3a
     - hbt_wcs_rc_bcs
     - tt
     - bcs
     - bcs
     - wcs
     - 2.5
     - 1.2
     - 27
     - slow npn13G2 with fast passives
   * - 3b
     - hbt_bcs_rc_wcs
     - tt
     - wcs
     - wcs
     - bcs
     - 2.5
     - 1.2
     - 27
     - fast npn13G2 with slow passives
   * - 3c
     - hbt_wcs_rc_bcs_hot
     - tt
     - bcs
     - bcs
     - wcs
     - 2.5
     - 1.2
     - 105
     - 3a at 105 C
   * - 3d
     - hbt_bcs_rc_wcs_hot
     - tt
     - wcs
     - wcs
     - bcs
     - 2.5
     - 1.2
     - 105
     - 3b at 105 C
   * - 4
     - tank_hot
     - ss
     - wcs
     - bcs
     - wcs
     - 2.375
     - 1.08
     - 105
     - design review case R12, the L1 tank detuned by bcs capacitors at 105 C
   * - 5
     - tt, on a patched copy
     - tt
     - typ
     - typ
     - typ
     - 2.5
     - 1.2
     - 27
     - design review case R1, low gain with the pi's series resistor XRSER shorted, rf only

The benches are rf, esd_cap, pulse_ps, pulse_nd, clamp_ramp, leak, bias, gain_drv, power and
powerup, exactly as in CI. Crossings 1 to 4 run all ten.

Running the crossings
---------------------

Run them from the project's root::

   make crossings

The target builds the leaf netlists and the Python environment if needed, then runs
tb/crossings/run.py. The script checks that the cells, the spice options and the benches of
tb/crossings/crossings.toml are those of signoff/lna.toml, and stops if they differ. It then
runs each bench at each crossing with ``signoff sim`` on one core, two runs at a time, 74 runs in
about 18 minutes. The configuration lives outside signoff/ because CI runs every configuration
there, and these runs must stay out of CI.

Every run keeps its deck, netlist and log in build/crossings/runs/CROSSING/BENCH. The script
judges each figure against the binding rows of the specification's limits file (mismatch and
stretch rows are left out), prints a MISS line for each figure outside its row, and writes
build/crossings/summary.md, summary.csv and figures.csv (every printed figure). It ends with
status 0 when every run finished, whether or not a row was missed. It ends with status 1 when a
run failed, or when design/, tb/ or build/netlist/ changed while it ran, because the figures
would then mix two versions of the design.

Crossing 5 runs on a copy of the netlists in build/crossings/pi_short, where the XRSER line of
lna_atten is replaced by a 0 V source. The script passes that folder to ``signoff sim`` as
``-D netlists=build/crossings/pi_short``. The product's netlists and schematics are never
changed.

To rerun one bench at one crossing while you work, use the same configuration::

   signoff sim tb/crossings/crossings.toml rf --corner tank_hot --samples 0 -j 1

Results
-------

The figures come from the schematic netlists (the leaf netlists that ``make netlists`` builds
from the schematics, inside design/lna.spice), not from the extracted leaves that CI now
simulates. They were made by ``make crossings``, started on 2026-12-20 at 21:47 UTC on commit
4b5d9fb with no uncommitted change to the design or the benches, in 74 runs with no failed
run.

Every figure meets its row at every crossing, so no row is missed and nothing is listed as
open. The supply power row is stated at tt only and the Vce row at 2.625 V, and both are judged
here at the crossing's own supply. At crossing 2 with VDD at 2.625 V, the largest abs(Vce) is
1.37 V.

.. list-table::
   :header-rows: 1
   :widths: 22 9 8 7 7 7 7 7 7 7

   * - Row
     - Bench
     - Limit
     - 1
     - 2
     - 3a
     - 3b
     - 3c
     - 3d
     - 4
   * - HG S21 at 2.44 GHz, dB
     - rf
     - >= 14
     - 22.6
     - 19.0
     - 19.7
     - 22.2
     - 18.0
     - 20.4
     - 18.8
   * - HG NF, 290 K, dB
     - rf
     - <= 4.5
     - 2.05
     - 2.93
     - 2.53
     - 2.40
     - 3.24
     - 3.09
     - 3.18
   * - HG S11 in band, dB
     - rf
     - <= -10
     - -18.20
     - -11.39
     - -12.38
     - -17.02
     - -11.65
     - -14.67
     - -11.61
   * - LG S11 in band, dB
     - rf
     - <= -10
     - -18.67
     - -11.36
     - -12.30
     - -17.38
     - -11.62
     - -14.93
     - -11.61
   * - Gain step, dB
     - rf
     - 14 to 20
     - 18.1
     - 15.8
     - 16.2
     - 17.8
     - 15.5
     - 17.1
     - 15.4
   * - HG K
     - rf
     - > 1
     - 99.6
     - 121
     - 114
     - 112
     - 135
     - 128
     - 129
   * - HG mu
     - rf
     - > 1
     - 1.042
     - 1.036
     - 1.030
     - 1.051
     - 1.036
     - 1.061
     - 1.043
   * - LG K
     - rf
     - > 1
     - 379
     - 412
     - 407
     - 411
     - 466
     - 449
     - 445
   * - LG mu
     - rf
     - > 1
     - 1.059
     - 1.048
     - 1.043
     - 1.067
     - 1.048
     - 1.076
     - 1.056
   * - Pad peak, PS, V
     - pulse_ps
     - <= 4.5
     - 3.93
     - 3.46
     - 3.83
     - 3.54
     - 3.82
     - 3.54
     - 3.90
   * - Pad peak, ND, V
     - pulse_nd
     - <= 4.5
     - 3.91
     - 3.45
     - 3.81
     - 3.53
     - 3.80
     - 3.53
     - 3.88
   * - Base current, PS, mA
     - pulse_ps
     - <= 2
     - 1.41
     - 0.89
     - 1.06
     - 1.31
     - 1.03
     - 1.23
     - 1.17
   * - Base current, ND, mA
     - pulse_nd
     - <= 2
     - 0.22
     - 0.17
     - 0.22
     - 0.16
     - 0.22
     - 0.16
     - 0.24
   * - HG supply power, mW
     - power
     - <= 20
     - 11.1
     - 11.3
     - 11.9
     - 11.9
     - 12.0
     - 12.0
     - 11.3
   * - Largest abs(Vce), V
     - powerup
     - <= 1.5
     - 1.26
     - 1.26
     - 1.31
     - 1.32
     - 1.31
     - 1.31
     - 1.28
   * - Clamp current on the ramp, uA
     - clamp_ramp
     - <= 10
     - 6.6
     - 4.8
     - 5.2
     - 5.6
     - 4.4
     - 5.7
     - 4.3

   * - Rows missed
     -
     -
     - none
     - none
     - none
     - none
     - none
     - none
     - none

The input match has the least margin. HG S11 is -11.39 dB and LG S11 -11.36 dB at crossing 2,
where the ff devices run hot on bcs passives, and both lie between -11.61 and -11.65 dB at
crossings 3c and 4. No mismatch samples were run at the crossings. The least HG S21 is 18.0 dB,
at crossing 3c. The pulse rows are worst at crossing 1 (3.93 V and 1.41 mA under PS).

An earlier run of the same target, with Le at 0.37 nH, read -10.11 dB of LG S11 at crossing 2.
Le is now 0.47 nH, which raises the real part of the input impedance at every corner (Design
notes, section Amplifier, "Input match at the fast and hot crossing").

Records and block checks
------------------------

These figures are judged by no row. The bias and gain_drv benches stop with an error when their
block does not work, and every one of them ran to its end.

.. list-table::
   :header-rows: 1
   :widths: 26 9 9 9 9 9 9 9 9

   * - Figure
     - Bench
     - 1
     - 2
     - 3a
     - 3b
     - 3c
     - 3d
     - 4
   * - LG S21, dB
     - rf
     - 4.5
     - 3.2
     - 3.5
     - 4.4
     - 2.6
     - 3.3
     - 3.4
   * - LG NF, 290 K, dB
     - rf
     - 2.60
     - 3.84
     - 3.29
     - 3.05
     - 4.21
     - 3.93
     - 3.95
   * - Both enables high, K
     - rf
     - 9.54
     - 15.4
     - 17.6
     - 10
     - 22.1
     - 15.3
     - 16.6
   * - Both enables high, mu
     - rf
     - 1.018
     - 1.020
     - 1.019
     - 1.025
     - 1.022
     - 1.038
     - 1.024
   * - Ic1, mA
     - rf
     - 2.44
     - 2.48
     - 2.46
     - 2.47
     - 2.49
     - 2.50
     - 2.48
   * - Ic3, mA
     - rf
     - 2.00
     - 1.99
     - 1.99
     - 2.02
     - 1.99
     - 2.02
     - 2.00
   * - LG supply power, mW
     - power
     - 6.2
     - 6.4
     - 6.7
     - 6.6
     - 6.8
     - 6.8
     - 6.4
   * - ESD capacitance at the pad, fF
     - esd_cap
     - 232
     - 189
     - 237
     - 181
     - 246
     - 189
     - 246
   * - Pad leakage, nA
     - leak
     - 0.000
     - 0.015
     - 0.000
     - 0.000
     - 0.012
     - 0.015
     - 0.012
   * - Reverse Vbe of Q1, ND, V
     - pulse_nd
     - 0.68
     - 0.54
     - 0.60
     - 0.62
     - 0.59
     - 0.58
     - 0.62
   * - Stage-2 turn-on, ns
     - bias
     - 1625
     - 285
     - 585
     - 960
     - 385
     - 565
     - 655
   * - Largest abs(Vce) in the bias check, V
     - bias
     - 1.21
     - 1.23
     - 1.27
     - 1.28
     - 1.29
     - 1.29
     - 1.24
   * - Slowest edge of the level shifters, ns
     - gain_drv
     - 3.9
     - 3.5
     - 3.4
     - 3.4
     - 3.9
     - 3.9
     - 4.9
   * - Longest enable delay, ns
     - gain_drv
     - 3.8
     - 2.8
     - 2.4
     - 2.4
     - 2.8
     - 2.8
     - 4.9

Stage 2 takes 1.6 us to reach 90 % of its current at crossing 1, twice the 770 ns at tt that the
design notes give (Design notes, section Amplifier, "Helper transistors at 1.93 V during
power-up"). The mode sequencer of the gain controller must wait that long before it drops the
bypass. LG NF reaches 4.21 dB at crossing 3c.

Design review cases
-------------------

Case R12 of the Design review findings says that the tank detunes and stage-1 Gm falls at slow,
so 20 dB of high gain at tt need not leave 17 dB there. Crossing 4 puts bcs capacitors in the L1
tank at the slow corner's devices and temperature. Case R1 says that the pi alone does not set
the gain step. Crossing 5 shorts its series resistor and leaves everything else as it is.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Run
     - HG S21, dB
     - LG S21, dB
     - Step, dB
     - HG S11, dB
     - LG S11, dB
     - HG NF, dB
   * - tt (CI corner)
     - 21.30
     - 4.15
     - 17.15
     - -19.31
     - -19.18
     - 2.42
   * - 5, tt with XRSER shorted
     - 21.30
     - 4.86
     - 16.43
     - -19.31
     - -19.18
     - 2.42
   * - slow (CI corner)
     - 18.98
     - 2.34
     - 16.64
     - -13.97
     - -14.25
     - 3.43
   * - 4, slow with bcs capacitors
     - 18.84
     - 3.40
     - 15.44
     - -11.61
     - -11.61
     - 3.18

At crossing 4 HG S21 loses only 0.15 dB against slow and stays 4.8 dB above its row. The
detuned tank shows in the match instead (S11 2.4 dB worse than at slow) and in the gain step,
which falls by 1.2 dB to 15.4 dB because LG S21 rises.

With XRSER shorted, LG S21 rises by 0.71 dB and the step falls from 17.15 dB to 16.43 dB, still
within 14 to 20 dB. The series resistor sets less than 1 dB of the step, so most of the step is
set elsewhere in the low-gain path, as case R1 expects. High gain does not change, because the
attenuator's series switches are off in that mode.
