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
2026-12-22 21:32 UTC with the work tree at
commit 394f2a4.
The table holds the model bench's own figures at each corner. The IIP3 is the
slope-corrected intercept of two-tone runs 35 and 30 dB below the one-tone 1 dB
compression point, and S21 error is the difference between the model and the
whole amplifier on transistors in HG at 2.44 GHz.

+--------+---------------+---------------+---------------+---------------+----------------+--------------+
| Corner | IIP3 HG (dBm) | IIP3 LG (dBm) | P1dB HG (dBm) | P1dB LG (dBm) | S21 error (dB) | Run time (s) |
+========+===============+===============+===============+===============+================+==============+
| tt     | -17.8         | -3.9          | -26.7         | -10.7         | 0.04           | 45           |
+--------+---------------+---------------+---------------+---------------+----------------+--------------+
| slow   | -15.4         | 4.9           | -24.4         | -12.6         | 0.04           | 52           |
+--------+---------------+---------------+---------------+---------------+----------------+--------------+
| fast   | -18.6         | -7.1          | -27.6         | -9.2          | 0.03           | 51           |
+--------+---------------+---------------+---------------+---------------+----------------+--------------+
| cold   | -18.7         | -3.8          | -27.8         | -11.0         | 0.03           | 47           |
+--------+---------------+---------------+---------------+---------------+----------------+--------------+

The HG stretch row (IIP3 at least -20 dBm) is met at every corner run.
The LG stretch row (IIP3 at least -8 dBm) is met at every corner run.

Over these corners the model's S21 at 2.44 GHz lies 0.03 to 0.04 dB above that of the
transistors in HG and 0.09 to 0.32 dB above in LG.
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
| tt     | HG   | -26.70     | -17.6          | -17.6          | -17.6          | -17.6          | -17.5          |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| tt     | LG   | -10.69     | -4.3           | -4.2           | -3.8           | -2.4           | 11.9           |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| slow   | HG   | -24.35     | -15.1          | -15.3          | -15.3          | -15.3          | -15.1          |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| slow   | LG   | -12.58     | 7.0            | 7.3            | 5.4            | 2.5            | -1.3           |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| fast   | HG   | -27.58     | -18.7          | -18.6          | -18.6          | -18.5          | -18.4          |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| fast   | LG   | -9.15      | -7.3           | -7.2           | -6.9           | -5.6           | 3.4            |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| cold   | HG   | -27.74     | -18.6          | -18.7          | -18.7          | -18.7          | -18.5          |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| cold   | LG   | -10.98     | -4.1           | -4.0           | -3.6           | -2.1           | 8.4            |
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
| HG   | slope-corrected, -45 and -40 dBm | -19.4             | -17.4       | 2.1                      |
+------+----------------------------------+-------------------+-------------+--------------------------+
| HG   | 3:1 at -45 dBm                   | -18.7             | -17.6       | 1.1                      |
+------+----------------------------------+-------------------+-------------+--------------------------+
| HG   | 3:1 at -40 dBm                   | -18.9             | -17.6       | 1.3                      |
+------+----------------------------------+-------------------+-------------+--------------------------+
| LG   | slope-corrected, -30 and -25 dBm | -4.2              | 9.8         | 14.1                     |
+------+----------------------------------+-------------------+-------------+--------------------------+
| LG   | 3:1 at -30 dBm                   | -4.7              | -3.7        | 1.0                      |
+------+----------------------------------+-------------------+-------------+--------------------------+
| LG   | 3:1 at -25 dBm                   | -4.6              | -2.0        | 2.6                      |
+------+----------------------------------+-------------------+-------------+--------------------------+

The transistors' IM3 slopes were 3.03 in HG and 2.94 in LG,
and their fundamental slopes 0.97 and 0.98.
The transistors' slope-corrected intercept rests on slopes taken over only 5 dB,
so small errors in them move it a long way. It lies 0.6 dB below the mean of the 3:1 figures
in HG and 0.4 dB above in LG. The 3:1 figures are the firmer comparison, and by them
the model lies 1.1 to 1.3 dB above the transistors in HG and 1.0 to 2.6 dB above in LG.

The transistor figures are from ``signoff sim signoff/lna.toml twotone --corner tt``
(run folder build/signoff/lna.sim.twotone/spec/twotone/tt of 2026-12-22 21:27 UTC,
at commit 394f2a4, post script model/twotone.py), and the model figures from the
tt model card of the same ``make linearity`` run.
