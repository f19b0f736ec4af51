Crossings
=========

The locked corners pair slow transistors with a low supply and cold, and fast
transistors with a high supply and hot. The crossings below pair them the
other way, move the passives against typical transistors, and set the
passives against the transistors (slow with bcs, fast with wcs) at both ends
of the supply and of the temperature range.
``make crossings`` runs the shortest bench
of each block through ``benches/study/crossings.toml``, a study configuration
outside ``signoff/``, so CI does not run it:

- igf_opamp: the ugf bench, both filter positions (and B with 5 pF alone and
  unloaded for the phase margin);
- igf_bias: the startup bench, 1 us and 100 us supply ramps;
- the filter: the ac bench, in both bandwidth settings;
- igf_bw: the pin bench.

The second bandwidth added the crossing ss_3v6_m40c (slow transistors at the
highest supply and cold, where the switches' gate drive at mid-supply is
weakest against their thresholds).

.. list-table::
   :header-rows: 1
   :widths: 22 12 8 8 12 38

   * - Crossing
     - Transistors
     - vdd
     - temp
     - Passives
     - Why
   * - sf_3v3_27c
     - sf
     - 3.3 V
     - 27 C
     - typical
     - slow NMOS against fast PMOS: the plateaus and the hand-over levels
   * - fs_3v3_27c
     - fs
     - 3.3 V
     - 27 C
     - typical
     - the other skew
   * - ss_3v0_125c
     - ss
     - 3.0 V
     - 125 C
     - typical
     - least headroom and least mobility together
   * - ff_3v0_m40c
     - ff
     - 3.0 V
     - -40 C
     - typical
     - fast devices on the low supply
   * - tt_wcs_3v3_27c
     - tt
     - 3.3 V
     - 27 C
     - wcs resistors and capacitors
     - the filter's RC against the reference's R
   * - tt_bcs_3v3_27c
     - tt
     - 3.3 V
     - 27 C
     - bcs resistors and capacitors
     - the other end
   * - ss_bcs_3v0_m40c
     - ss
     - 3.0 V
     - -40 C
     - bcs resistors and capacitors
     - slow transistors against fast passives, at the lowest supply and cold
   * - ss_bcs_3v0_125c
     - ss
     - 3.0 V
     - 125 C
     - bcs resistors and capacitors
     - the same, hot: the least headroom at the upper end against the largest
       reference current
   * - ss_bcs_3v6_m40c
     - ss
     - 3.6 V
     - -40 C
     - bcs resistors and capacitors
     - the same, at the highest supply and cold
   * - ss_bcs_3v6_125c
     - ss
     - 3.6 V
     - 125 C
     - bcs resistors and capacitors
     - the same, at the highest supply and hot
   * - ff_wcs_3v0_m40c
     - ff
     - 3.0 V
     - -40 C
     - wcs resistors and capacitors
     - fast transistors against slow passives, at the lowest supply and cold
   * - ff_wcs_3v0_125c
     - ff
     - 3.0 V
     - 125 C
     - wcs resistors and capacitors
     - the same, at the lowest supply and hot
   * - ff_wcs_3v6_m40c
     - ff
     - 3.6 V
     - -40 C
     - wcs resistors and capacitors
     - the same, at the highest supply and cold
   * - ff_wcs_3v6_125c
     - ff
     - 3.6 V
     - 125 C
     - wcs resistors and capacitors
     - the same, at the highest supply and hot: the least reference current
       against the largest load current
   * - ff_3v0_125c
     - ff
     - 3.0 V
     - 125 C
     - typical
     - fast and hot at the lowest supply

Figures
-------

From ``make crossings`` on a clean clone of revision 453a998, with both
opamps simulated from the extracted opamp (fingers merged, ``make
extracted``) and the bias block from its schematic (10 minutes 5 seconds of
wall time on eight cores), verdict ``SIGNOFF PASS crossings``. A and B are
the two filter positions; the phase margin is the least of A, B and B
unloaded.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 14 14 18

   * - Crossing
     - ugf variation A / B, at most 25%
     - phase margin, at least 55 deg
     - start-up, at most 10 us
     - edge, 3.8 to 6.5 MHz
     - gate voltage on the ramps, at most 3.3 V
   * - sf_3v3_27c
     - 8.1 / 8.5
     - 61.3
     - 0
     - 4.83
     - 2.25
   * - fs_3v3_27c
     - 15.0 / 14.7
     - 62.9
     - 0
     - 4.83
     - 2.20
   * - ss_3v0_125c
     - 15.6 / 16.3
     - 58.0
     - 0
     - 4.69
     - 2.02
   * - ff_3v0_m40c
     - 12.7 / 11.8
     - 60.8
     - 0
     - 4.88
     - 2.00
   * - tt_wcs_3v3_27c
     - 12.1 / 11.7
     - 66.3
     - 0
     - 4.01
     - 2.25
   * - tt_bcs_3v3_27c
     - 10.7 / 11.4
     - 57.7
     - 0
     - 5.94
     - 2.20

That bench read position B's gain in its probe's voltage-injection run,
which leaves the out pin without its load, so B's ugf variation in this table
reads low (16.3% at ss_3v0_125c, against 24.8% loaded on the cells of
revision 0c2f2a4; the table below gives 23.6% on this revision's), and it
never loaded B with 5 pF alone.
tt_bcs_3v3_27c gives the least phase margin there, 57.7 deg. The per-point ft
of that run was not split by cause.

Opamp B with its load
---------------------

The ugf bench reads each position's gain through a source in series with
inn, so that the out pin drives its own network, and takes B's phase margin
with 5 pF || 10 kohm, with 5 pF alone and with nothing on out. The ugf and
ac benches were run with this revision's cells (Cc of 1.35 pF, the
common-mode return's gate resistors at about 5.2 kohm) at the crossings that
set passives against transistors at both ends of the supply and of the
temperature range, at ff_3v0_125c and at ss_3v0_125c, by ``signoff sim
benches/study/crossings.toml BENCH --corner C`` (ac with ``--at bw=0,1``);
for ss_3v0_125c and ss_bcs_3v0_125c the ugf figures come from ``signoff sim
signoff/cases.toml ugf``, whose corners and decks are the same. The
start-up, gate voltage and pin columns come from the cells of revision
0c2f2a4 (Cc of 1.21 pF, gate resistors of 2.7 kohm) and were not run again;
the pin bench simulates igf_bw alone, which did not change. Both opamps are
simulated from the extracted opamp.

.. list-table::
   :header-rows: 1
   :widths: 20 16 14 10 16 12 12

   * - Crossing
     - ugf variation A / B, at most 25%
     - phase margin, at least 55 deg
     - start-up, at most 10 us
     - edge, 5 / 10 MHz setting
     - gate voltage on the ramps, at most 3.3 V
     - pin thresholds and hysteresis (vdd)
   * - ss_bcs_3v0_m40c
     - 10.0 / 14.8
     - 60.5
     - 0
     - 5.94 / 12.28
     - 2.53
     - 0.561 / 0.423 / 0.138
   * - ss_bcs_3v0_125c
     - 24.0 / 32.2
     - 57.6
     - 0
     - 5.65 / 11.43
     - 2.53
     - 0.564 / 0.427 / 0.137
   * - ss_bcs_3v6_m40c
     - 12.4 / 15.6
     - 61.6
     - 0
     - 5.96 / 12.42
     - 3.03
     - 0.556 / 0.421 / 0.135
   * - ss_bcs_3v6_125c
     - 17.8 / 26.7
     - 62.2
     - 0
     - 5.77 / 11.89
     - 3.04
     - 0.560 / 0.425 / 0.134
   * - ff_wcs_3v0_m40c
     - 14.8 / 21.2
     - 68.0
     - 0
     - 4.03 / no operating point
     - 2.55
     - 0.556 / 0.421 / 0.135
   * - ff_wcs_3v0_125c
     - 13.4 / 23.8
     - 68.5
     - 0
     - 3.90 / 8.03
     - 2.55
     - 0.560 / 0.425 / 0.135
   * - ff_wcs_3v6_m40c
     - 16.9 / 22.0
     - 67.2
     - 0
     - 4.04 / 8.43
     - 3.06
     - 0.553 / 0.427 / 0.127
   * - ff_wcs_3v6_125c
     - 16.6 / 29.2
     - 68.2
     - 0
     - 3.91 / 8.11
     - 3.06
     - 0.558 / 0.427 / 0.131
   * - ff_3v0_125c
     - 13.0 / 21.6
     - 64.2
     - 0
     - 4.69 / 9.66
     - 2.54
     - 0.560 / 0.426 / 0.135
   * - ss_3v0_125c
     - 17.4 / 23.6
     - 63.3
     - not run
     - 4.66 / 9.48
     - not run
     - not run

Opamp B's ugf variation fails the 25% row with fast transistors and wcs
passives at 3.6 V and 125 C (29.2%), and with slow transistors and bcs
passives at 3.0 V and 125 C (32.2%) and at 3.6 V and 125 C (26.7%); at
ss_3v0_125c it reads 23.6%. The first two stand as rows in
``signoff/cases.toml``, which CI runs, beside ss_3v0_125c, and the three
misses stand in ``signoff/pending`` (cases:spec:ugf_variation and
crossing-ugf). At the bcs crossings the fast passives raise the reference
current and with it ft, most at the lower hand-over, where ft peaks, while
at 3.0 V the upper end falls with 0.2 V across the output pull-up. The phase
margin holds 55 deg at every crossing; the least is B's with 5 pF alone,
57.6 deg at ss_bcs_3v0_125c at 1.125 V.

In the 10 MHz setting the ac bench finds no operating point at fs_3v3_27c
and ff_wcs_3v0_m40c (Newton, gmin stepping and source stepping fail from the
deck's nodesets, and the bench allows no transient start). On the cells of
revision 0c2f2a4 it failed at ss_bcs_3v6_m40c, ff_wcs_3v0_m40c and
ff_wcs_3v6_m40c and read 10.04 MHz at fs_3v3_27c. Cc and the gate resistors
carry no direct current, so the operating point is the same and Newton's
path differs. With bw high the startup bench powered the filter up at
ff_wcs_3v0_m40c (start-up 0 us, revision 0c2f2a4), so a bias point exists
there. The edge of the 10 MHz setting at these two crossings is not read;
this stands in ``signoff/pending`` (crossing-ac-10m).
The other six crossings were run with the same ugf bench on this revision's
cells (``signoff sim benches/study/crossings.toml ugf --corner C``); both
rows hold at each:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Crossing
     - ugf variation A / B, at most 25%
     - phase margin, at least 55 deg
   * - sf_3v3_27c
     - 9.2 / 14.4
     - 65.3
   * - fs_3v3_27c
     - 16.8 / 23.7
     - 67.1
   * - ff_3v0_m40c
     - 14.3 / 20.2
     - 64.3
   * - tt_wcs_3v3_27c
     - 13.6 / 20.2
     - 70.1
   * - tt_bcs_3v3_27c
     - 12.0 / 17.2
     - 62.0
   * - ss_3v6_m40c
     - 13.3 / 16.7
     - 69.2

The earlier run, ``IGF_JOBS=1 make crossings`` on the schematic of revision
2cf42ee (before the keepers of the common-mode return, before the opamp was
drawn, and with the stages' estimated wire loads), read the same verdict,
with the ugf variation at most 20.7% (ss_3v0_125c) and the least phase margin
60.2 deg (tt_bcs_3v3_27c).

Second bandwidth
----------------

The edges come from ``signoff sim benches/study/crossings.toml ac --corner C
--at bw=0,1`` on the extracted opamp with this revision's cells, the pin
thresholds from ``signoff sim benches/study/crossings.toml pin --corner C``
with the cells of the revision that added the second bandwidth (igf_bw has
not changed since). The startup bench was not run again at these crossings.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 16 14 14

   * - Crossing
     - Edge, 5 MHz setting (MHz)
     - Edge, 10 MHz setting (MHz)
     - Rising threshold (vdd)
     - Falling threshold (vdd)
     - Hysteresis (vdd)
   * - ss_3v6_m40c
     - 4.03
     - 8.39
     - 0.556
     - 0.421
     - 0.134
   * - sf_3v3_27c
     - 4.80
     - 9.94
     - 0.559
     - 0.425
     - 0.134
   * - fs_3v3_27c
     - 4.80
     - no operating point
     - 0.555
     - 0.421
     - 0.135
   * - ss_3v0_125c
     - 4.66
     - 9.48
     - 0.564
     - 0.426
     - 0.137
   * - ff_3v0_m40c
     - 4.85
     - 10.09
     - 0.557
     - 0.422
     - 0.135
   * - tt_wcs_3v3_27c
     - 3.99
     - 8.26
     - 0.557
     - 0.423
     - 0.134
   * - tt_bcs_3v3_27c
     - 5.90
     - 12.22
     - 0.557
     - 0.423
     - 0.134

Every figure read lies within its row (edge 3.8 to 6.5 MHz and 7.6 to
13 MHz, thresholds 0.3 to 0.7·vdd, hysteresis at least 0.1·vdd); the 10 MHz
edge at fs_3v3_27c is not read. At ss_3v6_m40c the
10 MHz edge reads 8.39 MHz, 10% above its limit.
