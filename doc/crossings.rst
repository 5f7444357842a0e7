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

   make crossings JOBS=8

The target builds what the configurations need (``make all``: the leaf netlists, the layout and
its wiring netlists, the Python environment), then runs tb/crossings/run.py. The script checks
that the cells with their layouts and extractions, the spice options and the benches that it
runs are those of signoff/lna.toml, and stops if they differ. It then runs each bench at each
crossing with ``signoff sim`` on one core, JOBS runs at a time (two unless you give JOBS), 74 runs
in about 22 minutes with JOBS=8 on 8 cores. The configuration lives outside signoff/ because CI runs every configuration
there, and these runs must stay out of CI.

Every run keeps its deck, netlist and log in build/crossings/runs/CROSSING/BENCH. The script
judges each figure against the binding rows of the specification's limits file (mismatch and
stretch rows are left out), prints a MISS line for each figure outside its row, and writes
build/crossings/summary.md, summary.csv and figures.csv (every printed figure). It ends with
status 0 when every run finished, whether or not a row was missed. It ends with status 1 when a
run failed, or when design/, tb/, layout/ or build/netlist/ changed while it ran, because the figures
would then mix two versions of the design.

Crossing 5 runs on a copy of the netlists in build/crossings/pi_short, where the XRSER line of
lna_atten is replaced by a 0 V source. The script passes that folder to ``signoff sim`` as
``-D netlists=build/crossings/pi_short``. The product's netlists and schematics are never
changed.

To rerun one bench at one crossing while you work, use the same configuration::

   signoff sim tb/crossings/crossings.toml rf --corner tank_hot --samples 0 -j 1

Results
-------

The figures come from the extracted leaves with their drawn RF wiring (the netlists that
``make wiring`` builds, as signoff/lna.toml simulates them), with lna_atten, lna_gain_drv and
lna_clamp from their schematics. They were made by ``make crossings JOBS=8``, started on
2026-12-21 at 07:43 UTC on commit ca4c7cd with no uncommitted change to the design, the layout
or the benches, in 74 runs with no failed run, in about 22 minutes.

Every figure meets its row at every crossing, so no row is missed and nothing is listed as
open. The supply power row is stated at tt only and the Vce row at 2.625 V, and both are judged
here at the crossing's own supply. At crossing 2 with VDD at 2.625 V, the largest abs(Vce) is
1.45 V, on the ESD diode QUP1 with -5 dBm in LG.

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
     - 20.6
     - 18.3
     - 18.3
     - 20.6
     - 16.8
     - 18.9
     - 17.6
   * - HG NF, 290 K, dB
     - rf
     - <= 4.5
     - 1.87
     - 2.68
     - 2.36
     - 2.15
     - 3.02
     - 2.76
     - 2.94
   * - HG S11 in band, dB
     - rf
     - <= -10
     - -15.59
     - -14.99
     - -16.75
     - -16.16
     - -16.56
     - -14.60
     - -16.61
   * - LG S11 in band, dB
     - rf
     - <= -10
     - -16.09
     - -14.56
     - -16.12
     - -16.74
     - -16.11
     - -14.98
     - -16.22
   * - Gain step, dB
     - rf
     - 14 to 20
     - 18.2
     - 17.5
     - 17.2
     - 17.6
     - 17.1
     - 17.4
     - 17.6
   * - HG K
     - rf
     - > 1
     - 94.1
     - 102.4
     - 108.1
     - 94.7
     - 125.8
     - 105.8
     - 120.0
   * - HG mu
     - rf
     - > 1
     - 1.032
     - 1.029
     - 1.025
     - 1.039
     - 1.029
     - 1.045
     - 1.033
   * - LG K
     - rf
     - > 1
     - 629.3
     - 547.5
     - 708.0
     - 464.0
     - 664.1
     - 382.4
     - 492.8
   * - LG mu
     - rf
     - > 1
     - 1.115
     - 1.095
     - 1.082
     - 1.126
     - 1.097
     - 1.141
     - 1.111
   * - Pad peak, PS, V
     - pulse_ps
     - <= 4.5
     - 4.05
     - 3.67
     - 3.99
     - 3.70
     - 4.02
     - 3.74
     - 4.10
   * - Pad peak, ND, V
     - pulse_nd
     - <= 4.5
     - 3.94
     - 3.49
     - 3.84
     - 3.56
     - 3.84
     - 3.57
     - 3.92
   * - Base current, PS, mA
     - pulse_ps
     - <= 2
     - 1.49
     - 1.03
     - 1.24
     - 1.40
     - 1.18
     - 1.41
     - 1.30
   * - Base current, ND, mA
     - pulse_nd
     - <= 2
     - 0.38
     - 0.29
     - 0.38
     - 0.29
     - 0.38
     - 0.29
     - 0.38
   * - HG supply power, mW
     - power
     - <= 20
     - 16.9
     - 17.2
     - 18.1
     - 18.1
     - 18.2
     - 18.3
     - 17.2
   * - Largest abs(Vce), V
     - powerup
     - <= 1.5
     - 1.32
     - 1.32
     - 1.38
     - 1.39
     - 1.37
     - 1.39
     - 1.32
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

The least HG S21 is 16.8 dB, at crossing 3c (slow npn13G2, fast passives, 105 C), 2.8 dB above
its row and 0.3 dB below the CI corner slow. The input match is worst at crossing 2, where the
ff devices run hot on bcs passives (-14.56 dB in LG, 4.6 dB inside its row). HG NF is worst at crossing 3c
(3.02 dB). The pulse rows are worst at crossing 4 (4.10 V under PS) and crossing 1 (1.49 mA of
base current under PS). No mismatch samples were run at the crossings.

Records and block checks
------------------------

These figures are judged by no row. The bias and gain_drv benches stop with an error when their
block does not work, and every one of them ran to its end.

.. list-table::
   :header-rows: 1
   :widths: 26 9 9 9 9 9 9 9 9

   * - Row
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
     - 2.44
     - 0.75
     - 1.09
     - 3.09
     - -0.33
     - 1.56
     - 0.04
   * - LG NF, 290 K, dB
     - rf
     - 2.74
     - 4.19
     - 3.65
     - 3.01
     - 4.73
     - 3.95
     - 4.44
   * - K with both enables high
     - rf
     - 339
     - 304
     - 403
     - 246
     - 403
     - 220
     - 313
   * - mu with both enables high
     - rf
     - 1.115
     - 1.095
     - 1.082
     - 1.126
     - 1.097
     - 1.141
     - 1.111
   * - LG supply power, mW
     - power
     - 19.6
     - 17.8
     - 22.0
     - 18.8
     - 19.4
     - 16.8
     - 15.5
   * - ESD capacitance at the pad, fF
     - esd_cap
     - 307
     - 263
     - 311
     - 255
     - 320
     - 263
     - 320
   * - Pad leakage, nA
     - leak
     - 0.000
     - 0.018
     - 0.000
     - 0.000
     - 0.015
     - 0.018
     - 0.015
   * - Reverse Vbe of Q1, ND, V
     - pulse_nd
     - 0.73
     - 0.57
     - 0.64
     - 0.66
     - 0.63
     - 0.62
     - 0.65
   * - Stage-2 turn-on, ns
     - bias
     - 1730
     - 310
     - 635
     - 1025
     - 430
     - 625
     - 740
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

Stage 2 takes 1.73 us to reach 90 % of its current at crossing 1, against the 3.0 us that the
gain controller holds the bypass after S2_EN rises. LG S21 spans -0.33 dB (crossing 3c) to
3.09 dB (crossing 3b), because stage 1 sets it in both modes (signoff/pending, lg_s21_spread).
The powerup bench's settling figure in this run measured the last rise of VB1 through the whole
run, so it read a rise near the start of the LG burst (about 16 us after IREF); the deck now ends
that measurement before the first burst, and the figure is left out here.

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
     - 19.72
     - 2.27
     - 17.45
     - -23.65
     - -25.18
     - 2.22
   * - 5, tt with XRSER shorted
     - 19.72
     - 3.13
     - 16.59
     - -23.65
     - -25.20
     - 2.22
   * - slow (CI corner)
     - 17.15
     - -0.65
     - 17.80
     - -13.02
     - -13.33
     - 3.14
   * - 4, slow with bcs capacitors
     - 17.61
     - 0.04
     - 17.57
     - -16.61
     - -16.22
     - 2.94

At crossing 4 HG S21 rises by 0.46 dB against slow and stays 3.6 dB above its row, HG S11 is
3.6 dB lower than at slow, and the gain step falls by 0.2 dB to 17.57 dB. So the bcs capacitors
in the tank, which the review case feared, cost nothing on this design.

With XRSER shorted, LG S21 rises by 0.86 dB and the step falls from 17.45 dB to 16.59 dB, still
within 14 to 20 dB. The series resistor sets less than 1 dB of the step, so most of the step is
set elsewhere in the low-gain path, as case R1 expects. High gain does not change, because the
attenuator's series switches are off in that mode.
