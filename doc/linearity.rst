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
(tb/twotone.sp on the extracted leaves, about eight minutes). Run it before
``make linearity`` if you want the comparison at the end of this page refreshed.

Results
-------

These figures come from the model, fitted and swept in the ``make linearity`` run of
2026-12-21 13:47 UTC with the work tree at
commit 10958fd.
The table holds the model bench's own figures at each corner. The IIP3 is the
slope-corrected intercept of two-tone runs 25 and 20 dB below the one-tone 1 dB
compression point, and S21 error is the difference between the model and the
whole amplifier on transistors in HG at 2.44 GHz.

+--------+---------------+---------------+---------------+---------------+----------------+--------------+
| Corner | IIP3 HG (dBm) | IIP3 LG (dBm) | P1dB HG (dBm) | P1dB LG (dBm) | S21 error (dB) | Run time (s) |
+========+===============+===============+===============+===============+================+==============+
| tt     | -18.4         | -5.6          | -27.4         | -14.7         | 0.39           | 76           |
+--------+---------------+---------------+---------------+---------------+----------------+--------------+
| slow   | -16.0         | -6.2          | -25.1         | -15.3         | 0.29           | 95           |
+--------+---------------+---------------+---------------+---------------+----------------+--------------+
| fast   | -19.4         | -4.5          | -28.4         | -13.7         | 0.50           | 95           |
+--------+---------------+---------------+---------------+---------------+----------------+--------------+
| cold   | -19.4         | -6.5          | -28.5         | -15.6         | 0.38           | 99           |
+--------+---------------+---------------+---------------+---------------+----------------+--------------+

The HG stretch row (IIP3 at least -20 dBm) is met at every corner run.
The LG stretch row (IIP3 at least -8 dBm) is met at every corner run.

Over these corners the model's S21 at 2.44 GHz lies 0.3 to 0.5 dB above that of the
transistors in HG and 0.5 to 0.6 dB above in LG.
The stage-1 block bench (model/decks/blocks.spice) takes Q1's emitter straight
to Le, without the emitter wiring and loop that design/lna.spice places between
them (xwire_e1 and xwire_e1_loop), so the fitted stage 1 has a little more gain
than the amplifier's in both modes.
In LG the block benches also hold the attenuator's switch gates at the rails, where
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
| tt     | HG   | -27.42     | -18.4          | -18.4          | -18.4          | -18.4          | -18.2          |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| tt     | LG   | -14.69     | -5.6           | -5.7           | -5.7           | -5.6           | -5.5           |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| slow   | HG   | -25.05     | -15.9          | -16.0          | -16.0          | -16.0          | -15.8          |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| slow   | LG   | -15.25     | -6.1           | -6.2           | -6.2           | -6.2           | -6.1           |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| fast   | HG   | -28.42     | -19.4          | -19.5          | -19.4          | -19.4          | -19.3          |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| fast   | LG   | -13.69     | -4.5           | -4.5           | -4.5           | -4.5           | -4.4           |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| cold   | HG   | -28.44     | -19.3          | -19.4          | -19.4          | -19.4          | -19.3          |
+--------+------+------------+----------------+----------------+----------------+----------------+----------------+
| cold   | LG   | -15.57     | -6.4           | -6.5           | -6.5           | -6.5           | -6.4           |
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
| HG   | slope-corrected, -45 and -40 dBm | none              | -18.0       |                          |
+------+----------------------------------+-------------------+-------------+--------------------------+
| HG   | 3:1 at -45 dBm                   | -21.5             | -18.4       |                          |
+------+----------------------------------+-------------------+-------------+--------------------------+
| HG   | 3:1 at -40 dBm                   | -17.6             | -18.3       |                          |
+------+----------------------------------+-------------------+-------------+--------------------------+
| LG   | slope-corrected, -30 and -25 dBm | none              | -5.0        |                          |
+------+----------------------------------+-------------------+-------------+--------------------------+
| LG   | 3:1 at -30 dBm                   | -1.2              | -5.6        |                          |
+------+----------------------------------+-------------------+-------------+--------------------------+
| LG   | 3:1 at -25 dBm                   | -4.3              | -5.5        |                          |
+------+----------------------------------+-------------------+-------------+--------------------------+

The transistors' IM3 slopes were 1.40 in HG and 4.23 in LG.
The post script gives no slope-corrected intercept for a slope outside 2.2 to 3.8,
so HG and LG have none here. A slope this far from 3, ten dB or
more below the 1 dB point, points to a transient too coarse for the products
rather than to the amplifier, so the transistor figures of
HG and LG are not compared with the model.

The transistor figures are from ``signoff sim signoff/lna.toml twotone --corner tt``
(run folder build/signoff/lna.sim.twotone/spec/twotone/tt of 2026-12-21 13:16 UTC,
at commit 59f374b, post script model/twotone.py), and the model figures from the
tt model card of the same ``make linearity`` run.
