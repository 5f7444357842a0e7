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
2026-12-21 14:43 UTC with the work tree at
commit fb0b7d2.
The table holds the model bench's own figures at each corner. The IIP3 is the
slope-corrected intercept of two-tone runs 25 and 20 dB below the one-tone 1 dB
compression point, and S21 error is the difference between the model and the
whole amplifier on transistors in HG at 2.44 GHz.

+--------+---------------+---------------+---------------+---------------+----------------+--------------+
| Corner | IIP3 HG (dBm) | IIP3 LG (dBm) | P1dB HG (dBm) | P1dB LG (dBm) | S21 error (dB) | Run time (s) |
+========+===============+===============+===============+===============+================+==============+
| tt     | -18.0         | -5.3          | -27.1         | -14.4         | 0.04           | 95           |
+--------+---------------+---------------+---------------+---------------+----------------+--------------+
| slow   | -15.7         | -5.9          | -24.8         | -15.0         | 0.04           | 129          |
+--------+---------------+---------------+---------------+---------------+----------------+--------------+
| fast   | -18.9         | -2.6          | -27.9         | -12.6         | 0.03           | 129          |
+--------+---------------+---------------+---------------+---------------+----------------+--------------+
| cold   | -19.0         | -6.2          | -28.1         | -15.3         | 0.03           | 109          |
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
| tt     | HG   | -27.07     | -18.0          | -18.0          | -18.0          | -18.0          | -17.9          |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| tt     | LG   | -14.38     | -5.3           | -5.4           | -5.4           | -5.3           | -5.2           |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| slow   | HG   | -24.80     | -15.6          | -15.7          | -15.8          | -15.7          | -15.6          |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| slow   | LG   | -15.01     | -5.9           | -6.0           | -6.0           | -6.0           | -5.8           |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| fast   | HG   | -27.91     | -18.9          | -18.9          | -18.9          | -18.9          | -18.8          |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| fast   | LG   | -12.61     | -2.1           | -2.1           | -2.2           | -2.4           | -2.8           |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| cold   | HG   | -28.09     | -18.9          | -19.0          | -19.1          | -19.0          | -18.9          |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| cold   | LG   | -15.27     | -6.1           | -6.2           | -6.2           | -6.2           | -6.1           |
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
| HG   | slope-corrected, -45 and -40 dBm | -19.4             | -17.7       | 1.7                      |
+------+----------------------------------+-------------------+-------------+--------------------------+
| HG   | 3:1 at -45 dBm                   | -18.7             | -18.0       | 0.7                      |
+------+----------------------------------+-------------------+-------------+--------------------------+
| HG   | 3:1 at -40 dBm                   | -18.8             | -18.0       | 0.9                      |
+------+----------------------------------+-------------------+-------------+--------------------------+
| LG   | slope-corrected, -30 and -25 dBm | -6.4              | -4.8        | 1.6                      |
+------+----------------------------------+-------------------+-------------+--------------------------+
| LG   | 3:1 at -30 dBm                   | -4.8              | -5.3        | -0.5                     |
+------+----------------------------------+-------------------+-------------+--------------------------+
| LG   | 3:1 at -25 dBm                   | -5.1              | -5.2        | -0.1                     |
+------+----------------------------------+-------------------+-------------+--------------------------+

The transistors' IM3 slopes were 3.03 in HG and 3.11 in LG,
and their fundamental slopes 0.97 and 0.97.
The transistors' slope-corrected intercept rests on slopes taken over only 5 dB,
so small errors in them move it a long way. It lies 0.6 dB below the mean of the 3:1 figures
in HG and 1.4 dB below in LG. The 3:1 figures are the firmer comparison, and by them
the model lies 0.7 to 0.9 dB above the transistors in HG and 0.1 to 0.5 dB below in LG.

The transistor figures are from ``signoff sim signoff/lna.toml twotone --corner tt``
(run folder build/signoff/lna.sim.twotone/spec/twotone/tt of 2026-12-21 14:15 UTC,
at commit c53eca6, post script model/twotone.py), and the model figures from the
tt model card of the same ``make linearity`` run.
