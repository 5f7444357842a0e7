Linearity
=========

In high gain (HG) both stages are active. Stage 2 sees the full gain of stage 1 and
its degenerated cascode limits first, so it sets the HG intercept. In low gain (LG)
stage 2 is off and the attenuator after stage 1 is passive, so the LG intercept is
that of stage 1 alone. Stage 1 expands by up to about 1 dB before it compresses near
-10 dBm, so its third-order products stay small and the LG intercept lies well above
the HG one.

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
(tb/twotone.sp on the extracted leaves, about eight minutes). Run it before
``make linearity`` if you want the comparison at the end of this page refreshed.

Results
-------

These figures come from the ``make linearity`` run of 2026-12-21 02:01 UTC,
with the work tree at commit 3fd4ec3.
The table holds the model bench's own figures at each corner. The IIP3 is the
slope-corrected intercept of two-tone runs 25 and 20 dB below the one-tone 1 dB
compression point, and S21 error is the difference between the model and the
whole amplifier on transistors in HG at 2.44 GHz.

+--------+---------------+---------------+---------------+---------------+----------------+--------------+
| Corner | IIP3 HG (dBm) | IIP3 LG (dBm) | P1dB HG (dBm) | P1dB LG (dBm) | S21 error (dB) | Run time (s) |
+========+===============+===============+===============+===============+================+==============+
| tt     | -20.6         | -4.0          | -29.6         | -8.9          | 0.04           | 93           |
+--------+---------------+---------------+---------------+---------------+----------------+--------------+
| slow   | -19.1         | 3.8           | -27.7         | -10.1         | 0.04           | 82           |
+--------+---------------+---------------+---------------+---------------+----------------+--------------+
| fast   | -20.3         | -6.8          | -29.4         | -8.5          | 0.03           | 87           |
+--------+---------------+---------------+---------------+---------------+----------------+--------------+
| cold   | -21.9         | -4.0          | -30.7         | -9.7          | 0.03           | 97           |
+--------+---------------+---------------+---------------+---------------+----------------+--------------+

The HG stretch row (IIP3 at least -20 dBm) is met at slow and missed at tt, fast and cold.
The LG stretch row (IIP3 at least -8 dBm) is met at every corner run.

The model's LG S21 lies 0.7 to 1.0 dB below that of the
transistors over these corners. The block benches hold the attenuator's switch
gates at the rails, while in the amplifier the gain driver's output resistance
lets them follow the signal. Input-referred figures move far less, because the
tank voltage differs by only about 0.2 dB (tt).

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
| tt     | HG   | -29.57     | -20.5          | -20.6          | -20.6          | -20.5          | -20.4          |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| tt     | LG   | -8.95      | -6.2           | -6.1           | -5.8           | -4.5           | 3.5            |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| slow   | HG   | -27.72     | -18.4          | -18.6          | -18.6          | -18.6          | -18.5          |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| slow   | LG   | -10.12     | -1.3           | -0.9           | -0.3           | 1.6            | 4.6            |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| fast   | HG   | -29.37     | -20.4          | -20.4          | -20.4          | -20.3          | -20.2          |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| fast   | LG   | -8.51      | -8.9           | -8.8           | -8.4           | -7.1           | 1.1            |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| cold   | HG   | -30.66     | -21.5          | -21.6          | -21.6          | -21.6          | -21.5          |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| cold   | LG   | -9.72      | -6.4           | -6.3           | -5.9           | -4.7           | 3.7            |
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
| HG   | slope-corrected, -45 and -40 dBm | -23.2             | -20.0       | 3.3                      |
+------+----------------------------------+-------------------+-------------+--------------------------+
| HG   | 3:1 at -45 dBm                   | -21.4             | -20.5       | 0.9                      |
+------+----------------------------------+-------------------+-------------+--------------------------+
| HG   | 3:1 at -40 dBm                   | -21.8             | -20.4       | 1.4                      |
+------+----------------------------------+-------------------+-------------+--------------------------+
| LG   | slope-corrected, -30 and -25 dBm | 5.5               | -0.3        | -5.8                     |
+------+----------------------------------+-------------------+-------------+--------------------------+
| LG   | 3:1 at -30 dBm                   | -4.3              | -5.9        | -1.6                     |
+------+----------------------------------+-------------------+-------------+--------------------------+
| LG   | 3:1 at -25 dBm                   | -2.9              | -4.9        | -2.0                     |
+------+----------------------------------+-------------------+-------------+--------------------------+

Where the intermodulation slope departs from 3, the slope-corrected figure moves
far from the 3:1 figures, so compare the 3:1 figures there. The transistors'
IM3 slopes were 3.12 in HG and 2.45 in LG.

The transistor figures are from ``signoff sim signoff/lna.toml twotone --corner tt``
(run folder build/signoff/lna.sim.twotone/spec/twotone/tt of 2026-12-21 00:18 UTC, post script
model/twotone.py), and the
model figures from the tt model card of the same ``make linearity`` run.
