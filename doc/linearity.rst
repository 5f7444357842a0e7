Linearity
=========

In high gain (HG) both stages are active. Stage 2 sees the full gain of stage 1 and
its degenerated cascode limits first, so it sets the HG intercept. In low gain (LG)
stage 2 is off, its output switch is open and the attenuator after stage 1 is passive,
so the LG intercept is that of stage 1 alone. Stage 1 stays within a few tenths of a
dB of its small-signal gain up to about -20 dBm before it compresses, so its
third-order products stay small and the LG intercept lies well above the HG one.

Every figure in the first two tables comes from the Verilog-A model (model/lna.va),
fitted at each corner from block benches on the extracted lna_esd, lna_stage1,
lna_stage2 and lna_bias and the schematic lna_atten. The fit reads each stage's
transconductance from .ac runs, and its third-order term and current limit from a
short one-tone staircase on the transistors. Input powers are available powers from
the 50 ohm source, per tone in the two-tone runs, and the tones are at 2.440 and
2.450 GHz.

Running the sweeps
------------------

``make linearity`` runs the model bench at tt, slow, fast and cold
(``signoff sim signoff/lna.toml model --corner CORNER``), then sweeps each fitted model
more finely and rewrites this page. It takes about eleven minutes.
``make twotone`` runs the whole amplifier on transistors at tt in both modes
(tb/twotone.sp on the extracted leaves, about twelve minutes). Run it before
``make linearity`` if you want the comparison at the end of this page refreshed.

Results
-------

These figures come from the model, fitted and swept in the ``make linearity`` run of
2026-12-21 22:57 UTC with the work tree at
commit 98bfbfb + local changes.
The table holds the model bench's own figures at each corner. The IIP3 is the
slope-corrected intercept of two-tone runs 30 and 25 dB below the one-tone 1 dB
compression point, and S21 error is the difference between the model and the
whole amplifier on transistors in HG at 2.44 GHz.

+--------+---------------+---------------+---------------+---------------+----------------+--------------+
| Corner | IIP3 HG (dBm) | IIP3 LG (dBm) | P1dB HG (dBm) | P1dB LG (dBm) | S21 error (dB) | Run time (s) |
+========+===============+===============+===============+===============+================+==============+
| tt     | -17.6         | -3.4          | -26.7         | -10.2         | 0.04           | 80           |
+--------+---------------+---------------+---------------+---------------+----------------+--------------+
| slow   | -15.2         | 8.8           | -24.3         | -12.3         | 0.04           | 75           |
+--------+---------------+---------------+---------------+---------------+----------------+--------------+
| fast   | -18.6         | -6.0          | -27.6         | -8.7          | 0.03           | 76           |
+--------+---------------+---------------+---------------+---------------+----------------+--------------+
| cold   | -18.7         | -1.8          | -27.8         | -10.4         | 0.03           | 69           |
+--------+---------------+---------------+---------------+---------------+----------------+--------------+

The HG stretch row (IIP3 at least -20 dBm) is met at every corner run.
The LG stretch row (IIP3 at least -8 dBm) is met at every corner run.

Over these corners the model's S21 at 2.44 GHz lies 0.03 to 0.04 dB above that of the
transistors in HG and 0.08 to 0.30 dB above in LG.
In LG the block benches hold the attenuator's switch gates at the rails, where
the amplifier drives them through the gain driver.

Finer sweeps
------------

The fitted model of each corner is swept again from -60 to +10 dBm in 0.5 dB
steps, and driven with two tones at five levels below its 1 dB point. The
intercept at each level is taken by the 3:1 rule from that level alone. It stays
flat where third-order products dominate and drifts as the drive nears
compression.

+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| Corner | Mode | P1dB (dBm) | IIP3 at -30 dB | IIP3 at -25 dB | IIP3 at -20 dB | IIP3 at -15 dB | IIP3 at -10 dB |
+========+======+============+================+================+================+================+================+
| tt     | HG   | -26.65     | -17.6          | -17.6          | -17.6          | -17.6          | -17.4          |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| tt     | LG   | -10.22     | -4.3           | -4.1           | -3.7           | -2.4           | 23.4           |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| slow   | HG   | -24.30     | -15.1          | -15.2          | -15.2          | -15.2          | -15.1          |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| slow   | LG   | -12.26     | 3.9            | 4.8            | 6.8            | 8.9            | -0.3           |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| fast   | HG   | -27.56     | -18.7          | -18.6          | -18.6          | -18.5          | -18.4          |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| fast   | LG   | -8.66      | -6.7           | -6.6           | -6.3           | -5.0           | 4.0            |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| cold   | HG   | -27.75     | -18.6          | -18.7          | -18.7          | -18.7          | -18.6          |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| cold   | LG   | -10.34     | -2.9           | -2.7           | -2.3           | -0.7           | 7.1            |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+

Model against transistors
-------------------------

The whole amplifier was run on transistors at tt by tb/twotone.sp, with the
extracted leaves and the schematic attenuator, gain driver and clamp, at -45 and
-40 dBm per tone in HG and at -30 and -25 dBm in LG. The model of the tt fit was
driven at the same levels. The table gives the slope-corrected intercept of the
two levels and the 3:1 intercept of each level on its own.

+------+----------------------------------+-------------------+-------------+--------------------------+
| Mode | IIP3                             | Transistors (dBm) | Model (dBm) | Model - transistors (dB) |
+======+==================================+===================+=============+==========================+
| HG   | slope-corrected, -45 and -40 dBm | -19.4             | -17.3       | 2.1                      |
+------+----------------------------------+-------------------+-------------+--------------------------+
| HG   | 3:1 at -45 dBm                   | -18.7             | -17.6       | 1.1                      |
+------+----------------------------------+-------------------+-------------+--------------------------+
| HG   | 3:1 at -40 dBm                   | -18.8             | -17.5       | 1.3                      |
+------+----------------------------------+-------------------+-------------+--------------------------+
| LG   | slope-corrected, -30 and -25 dBm | -4.1              | 6.9         | 11.0                     |
+------+----------------------------------+-------------------+-------------+--------------------------+
| LG   | 3:1 at -30 dBm                   | -4.7              | -3.7        | 1.0                      |
+------+----------------------------------+-------------------+-------------+--------------------------+
| LG   | 3:1 at -25 dBm                   | -4.6              | -2.3        | 2.3                      |
+------+----------------------------------+-------------------+-------------+--------------------------+

The transistors' IM3 slopes were 3.03 in HG and 2.93 in LG,
and their fundamental slopes 0.97 and 0.98.
The transistors' slope-corrected intercept rests on slopes taken over only 5 dB,
so small errors in them move it a long way. It lies 0.6 dB below the mean of the 3:1 figures
in HG and 0.5 dB above in LG. The 3:1 figures are the firmer comparison, and by them
the model lies 1.1 to 1.3 dB above the transistors in HG and 1.0 to 2.3 dB above in LG.

The transistor figures are from ``signoff sim signoff/lna.toml twotone --corner tt``
(run folder build/signoff/lna.sim.twotone/spec/twotone/tt of 2026-12-21 22:46 UTC,
at commit 98bfbfb, post script model/twotone.py), and the model figures from the
tt model card of the same ``make linearity`` run.
