Crossing runs
=============

dit_twogain_lna is signed off at four corners: tt, slow (ss, wcs, 2.375 V, 105 C), fast (ff, bcs,
2.625 V, -40 C) and cold (ss, wcs, 2.375 V, -40 C). They move the devices and the passives
together, while the specification's ranges (VDD 2.5 V +-5 %, -40 to 105 C, and the kit's corner
libraries for MOS, res, cap and hbt) also allow crossings that those four never reach. Before the
corners count as closed, the amplifier and block benches are run once at each crossing, outside CI,
and each figure is judged against the rows of the specification. This page tells you how to run the
crossings and gives the results.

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

The benches are rf, esd_cap, pulse_ps, pulse_nd, clamp_ramp, leak, cascode, bias, gain_drv,
power and powerup, as CI runs them. Crossings 1 to 4 run all eleven. The strong-input bench
(strong) is left out, because its runs are far too long for a sweep of this size. The command
benches (model, logic, flow) and the records (twotone, mode) are left out as well.

Running the crossings
---------------------

Run them from the project's root::

   make crossings JOBS=4

The target builds what the configurations need (``make all``: the leaf netlists, the layout and
its wiring netlists, the Python environment), then runs tb/crossings/run.py. The script checks
that the cells with their layouts and extractions, the spice options and the benches that it
runs are those of signoff/lna.toml, and stops if they differ. It then runs each bench at each
crossing with ``signoff sim`` on one core, JOBS runs at a time (two unless you give JOBS), 81 runs
in about 16 minutes with JOBS=4. The configuration lives outside signoff/ because CI runs every
configuration there, and these runs must stay out of CI.

Every run keeps its deck, netlist and log in build/crossings/runs/CROSSING/BENCH. The script
judges each figure against the binding rows of the specification's limits file (mismatch and
stretch rows are left out), prints a MISS line for each figure outside its row, and writes
build/crossings/summary.md, summary.csv and figures.csv (the figures that each run prints). It
ends with status 0 when every run finished, whether or not a row was missed. It ends with status
1 when a run failed, or when design/, tb/, layout/ or build/netlist/ changed while it ran, because
the figures would then mix two versions of the design.

The script reads each run's figures from the summary line of ``signoff sim``, which names at most
30 figures and ends with "and N more". The powerup bench prints 47, so figures.csv holds only its
first 30 and reads the 30th (t_gain_rise) as nan. The binding powerup figure (vce_max_v) is
among them, and the rest are in each run's spec/powerup/CROSSING/run.log.

The script judges only the locked limits file. The project's own rows in signoff/lna.toml (the
cascode rows vcas1_loaded and vcas2_loaded) are judged by hand from figures.csv.

Crossing 5 runs on a copy of the netlists in build/crossings/pi_short, where the XRSER line of
lna_atten is replaced by a 0 V source. The script passes that folder to ``signoff sim`` as
``-D netlists=build/crossings/pi_short``. The product's netlists and schematics are never
changed.

To rerun one bench at one crossing while you work, use the same configuration::

   signoff sim tb/crossings/crossings.toml rf --corner tank_hot --samples 0 -j 1

Results
-------

The figures come from the extracted leaves with their drawn RF wiring (the netlists that
``make wiring`` builds, as signoff/lna.toml simulates them), with lna_atten, lna_gain_drv,
lna_clamp and the kit's buffer and inverter cells from their schematics. The bias, cascode and
esd_cap benches simulate drawn leaves only, so their figures are wholly from the extraction. The
figures were made by ``make crossings JOBS=4``, started on 2026-12-21 at 22:15 UTC on commit
f0642ab. The only uncommitted change was the cascode bench added to tb/crossings/run.py and
tb/crossings/crossings.toml, and the design, the layout and the benches were as committed. The
81 runs took about 16 minutes, and none failed.

Every figure meets its row of the locked limits file at every crossing, so the script printed no
MISS line and nothing is listed as open. The supply power row is stated at tt only and the Vce
row at 2.625 V, and both are judged here at the crossing's own supply. At crossing 2 with VDD at
2.625 V, the largest abs(Vce) is 1.496 V, on Q1 0.36 us after IREF starts to rise, 4 mV inside
its row.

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
     - 16.9
     - 19.1
     - 17.6
   * - HG NF, 290 K, dB
     - rf
     - <= 4.5
     - 1.87
     - 2.67
     - 2.36
     - 2.15
     - 3.01
     - 2.73
     - 2.94
   * - HG S11 in band, dB
     - rf
     - <= -10
     - -15.60
     - -14.98
     - -16.73
     - -16.17
     - -16.54
     - -14.93
     - -16.58
   * - LG S11 in band, dB
     - rf
     - <= -10
     - -16.11
     - -14.50
     - -16.09
     - -16.77
     - -16.04
     - -15.46
     - -16.06
   * - Gain step, dB
     - rf
     - 14 to 20
     - 18.2
     - 17.5
     - 17.2
     - 17.5
     - 17.1
     - 17.3
     - 17.5
   * - HG K
     - rf
     - > 1
     - 93.0
     - 99.6
     - 106.7
     - 93.5
     - 121.4
     - 100.3
     - 116.7
   * - HG mu
     - rf
     - > 1
     - 1.033
     - 1.029
     - 1.025
     - 1.039
     - 1.029
     - 1.045
     - 1.033
   * - LG K
     - rf
     - > 1
     - 691.8
     - 613.0
     - 762.3
     - 512.1
     - 729.3
     - 443.4
     - 583.4
   * - LG mu
     - rf
     - > 1
     - 1.115
     - 1.096
     - 1.082
     - 1.126
     - 1.097
     - 1.141
     - 1.111
   * - Pad peak, PS, V
     - pulse_ps
     - <= 4.5
     - 4.05
     - 3.66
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
     - 1.17
     - 0.76
     - 0.94
     - 1.02
     - 0.93
     - 1.04
     - 1.03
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
     - 17.3
     - 18.1
     - 18.1
     - 18.4
     - 18.8
     - 17.3
   * - Largest abs(Vce), V
     - powerup
     - <= 1.5
     - 1.25
     - 1.29
     - 1.31
     - 1.31
     - 1.36
     - 1.41
     - 1.29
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

The least HG S21 is 16.9 dB, at crossing 3c (slow npn13G2, fast passives, 105 C), 2.9 dB above
its row and 0.3 dB below the CI corner slow. HG NF is also worst at crossing 3c (3.01 dB). The
input match is worst in HG at crossing 3d (-14.93 dB) and in LG at crossing 2, where the ff
devices run hot on bcs passives (-14.50 dB, 4.5 dB inside its row). The gain step comes closest
to a limit at crossing 1 (18.2 dB, 1.8 dB below 20 dB). The least stability figures are HG K of
93.0 at crossing 1 and HG mu of 1.025 at crossing 3a. The pulse rows are worst at crossing 4
(4.10 V under PS) and crossing 1 (3.94 V under ND, and 1.17 mA of base current under PS). HG
supply power is highest at crossing 3d (18.8 mW), and the clamp current on the ramp at
crossing 1 (6.6 uA).

At its own supply the largest abs(Vce) is 1.41 V, on Q1 at crossing 3d. It is on Q1 at
crossings 2, 3c, 3d and 4, and on the ESD diode QUP2 at the end of the supply ramp at crossings 1,
3a and 3b. No mismatch samples were run at the crossings.

Records and block checks
------------------------

These figures are judged by no row of the locked limits file. The bias and gain_drv benches stop
with an error when their block does not work, and every one of them ran to its end. The cascode
figures are judged against the project's rows below the table.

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
     - 2.42
     - 0.82
     - 1.07
     - 3.10
     - -0.25
     - 1.85
     - 0.13
   * - LG NF, 290 K, dB
     - rf
     - 2.74
     - 4.16
     - 3.65
     - 3.01
     - 4.70
     - 3.85
     - 4.41
   * - K with both enables high
     - rf
     - 362
     - 332
     - 430
     - 266
     - 439
     - 251
     - 363
   * - mu with both enables high
     - rf
     - 1.115
     - 1.096
     - 1.082
     - 1.126
     - 1.097
     - 1.141
     - 1.111
   * - LG supply power, mW
     - power
     - 9.8
     - 10.2
     - 10.7
     - 10.5
     - 11.0
     - 11.1
     - 10.2
   * - ESD capacitance at the pad, fF
     - esd_cap
     - 307
     - 263
     - 311
     - 255
     - 320
     - 263
     - 321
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
     - 0.72
     - 0.56
     - 0.63
     - 0.65
     - 0.61
     - 0.61
     - 0.63
   * - VB1 settling after IREF, us
     - powerup
     - 1.05
     - 0.93
     - 0.94
     - 0.60
     - 1.02
     - 0.58
     - 0.97
   * - Stage-2 turn-on, ns
     - bias
     - 1730
     - 310
     - 635
     - 1025
     - 430
     - 620
     - 740
   * - Largest abs(Vce) in the bias check, V
     - bias
     - 1.21
     - 1.29
     - 1.27
     - 1.28
     - 1.36
     - 1.41
     - 1.29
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
   * - VCAS1, HG, unloaded, V
     - cascode
     - 1.949
     - 1.819
     - 1.933
     - 1.912
     - 1.916
     - 1.926
     - 1.818
   * - VCAS1, HG, 1 mA drawn, V
     - cascode
     - 1.498
     - 1.649
     - 1.683
     - 1.696
     - 1.754
     - 1.770
     - 1.626
   * - VCAS2, HG, unloaded, V
     - cascode
     - 1.949
     - 1.805
     - 1.932
     - 1.910
     - 1.899
     - 1.906
     - 1.806
   * - VCAS2, HG, 1 mA drawn, V
     - cascode
     - 1.336
     - 1.498
     - 1.537
     - 1.551
     - 1.582
     - 1.599
     - 1.411
   * - VCAS2, LG, unloaded, V
     - cascode
     - 1.949
     - 1.763
     - 1.932
     - 1.909
     - 1.838
     - 1.809
     - 1.776

Stage 2 takes 1.73 us to reach 90 % of its current at crossing 1, against the 3.0 us that the
gain controller holds the bypass after S2_EN rises. VB1 stays within 1 % of its settled value
from at most 1.05 us after IREF starts to rise. LG S21 spans -0.25 dB (crossing 3c) to 3.10 dB
(crossing 3b), a spread that is open in signoff/pending (lg_s21_spread). LG supply power is 9.8
to 11.1 mW, 5 to 11 mW less than in the crossing run of commit ca4c7cd. The tank pull, which
drew about 3.5 mA from VDD in low gain, is now AC-coupled through CPULL and draws no DC current.

The cascode rows vcas1_loaded (at least 1.7 V) and vcas2_loaded (at least 1.55 V) are stated at
2.625 V, while the crossings run the cascode bench at their own supply of 2.375 V or 2.5 V only.
At that supply both figures fall below the rows' limits at several crossings, and the rows are
not checked at 2.625 V here:

- VCAS1 with 1 mA drawn is below 1.7 V at crossings 1 (1.498 V), 2 (1.649 V), 3a (1.683 V),
  3b (1.696 V) and 4 (1.626 V), and above it at crossings 3c (1.754 V) and 3d (1.770 V).
- VCAS2 with 1 mA drawn is below 1.55 V at crossings 1 (1.336 V), 2 (1.498 V), 3a (1.537 V) and
  4 (1.411 V), and above it at crossings 3b (1.551 V), 3c (1.582 V) and 3d (1.599 V).

Crossing 1 is the CI corner cold, at which CI judges both rows at 2.625 V.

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
     - 19.70
     - 2.27
     - 17.43
     - -23.69
     - -25.27
     - 2.23
   * - 5, tt with XRSER shorted
     - 19.70
     - 3.13
     - 16.57
     - -23.69
     - -25.29
     - 2.23
   * - slow (CI corner)
     - 17.14
     - -0.54
     - 17.69
     - -13.10
     - -13.48
     - 3.14
   * - 4, slow with bcs capacitors
     - 17.62
     - 0.13
     - 17.49
     - -16.58
     - -16.06
     - 2.94

At crossing 4 HG S21 rises by 0.48 dB against slow and stays 3.6 dB above its row, HG S11 is
3.5 dB lower than at slow, and the gain step falls by 0.2 dB to 17.49 dB. The bcs capacitors in
the tank, which the review case feared, cost nothing on this design.

With XRSER shorted, LG S21 rises by 0.86 dB and the step falls from 17.43 dB to 16.57 dB, still
within 14 to 20 dB. The series resistor sets less than 1 dB of the step, so most of the step is
set elsewhere in the low-gain path, as case R1 expects. High gain does not change, because the
attenuator's series switches are off in that mode.
