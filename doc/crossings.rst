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
revision 0c2f2a4 and 23.6% on those of revision 96ae666; the table below
gives this revision's), and it never loaded B with 5 pF alone.
tt_bcs_3v3_27c gives the least phase margin there, 57.7 deg. The per-point ft
of that run was not split by cause.

Opamp B with its load
---------------------

The ugf bench reads each position's gain through a source in series with
inn, so that the out pin drives its own network, and takes B's phase margin
with 5 pF || 10 kohm, with 5 pF alone and with nothing on out. The figures
below are on this revision's cells (Cc of 1.35 pF split evenly between fp2
and fn2, xccd of 18 um, xrdn of 45 um), with both opamps simulated from the
extracted opamp. The source column says where each ugf figure comes from:

- "cases": ``signoff run signoff/cases.toml`` in the clean-clone CI run of
  revision 85f4fd1 (the bench's full 25 mV grid);
- "bench": ``signoff sim benches/study/crossings.toml ugf --corner C``, the
  same bench and grid;
- "decks": the ugf bench's own decks at ten or eleven common modes from
  0.2 V to vdd - 0.2 V through both hand-overs, on the netlist that signoff
  simulates for these cells, written by a working script outside the
  project from benches/ugf_run.py's own functions (the ramp for the
  nodesets, then one deck a point). A peak or a least margin between those points
  is not seen, so these figures can read low for the variation and high for
  the margin; the full bench was not run there on these cells.

The edges come from ``signoff sim benches/study/crossings.toml ac --corner C
--at bw=0,1`` on these cells. The start-up, gate voltage and pin columns
come from the cells of revision 0c2f2a4 (Cc of 1.21 pF on fp2) and were not
run again; the pin bench simulates igf_bw alone, which did not change.

.. list-table::
   :header-rows: 1
   :widths: 18 13 11 8 9 14 11 16

   * - Crossing
     - ugf variation A / B, at most 25%
     - phase margin, at least 55 deg
     - source
     - start-up, at most 10 us
     - edge, 5 / 10 MHz setting
     - gate voltage on the ramps, at most 3.3 V
     - pin thresholds and hysteresis (vdd)
   * - ss_bcs_3v0_m40c
     - 11.0 / 8.6
     - 56.6
     - bench
     - 0
     - 5.95 / 12.33
     - 2.53
     - 0.561 / 0.423 / 0.138
   * - ss_bcs_3v0_125c
     - 18.4 / 21.9
     - 62.7
     - cases
     - 0
     - 5.66 / 11.59
     - 2.53
     - 0.564 / 0.427 / 0.137
   * - ss_bcs_3v6_m40c
     - 12.4 / 10.5
     - 58.0
     - decks
     - 0
     - 5.96 / no operating point
     - 3.03
     - 0.556 / 0.421 / 0.135
   * - ss_bcs_3v6_125c
     - 14.3 / 16.9
     - 64.7
     - decks
     - 0
     - 5.78 / 11.96
     - 3.04
     - 0.560 / 0.425 / 0.134
   * - ff_wcs_3v0_m40c
     - 14.3 / 16.7
     - 65.5
     - decks
     - 0
     - 4.04 / no operating point
     - 2.55
     - 0.556 / 0.421 / 0.135
   * - ff_wcs_3v0_125c
     - 12.0 / 13.5
     - 70.0
     - decks
     - 0
     - 3.91 / 8.09
     - 2.55
     - 0.560 / 0.425 / 0.135
   * - ff_wcs_3v6_m40c
     - 15.7 / 18.5
     - 64.5
     - decks
     - 0
     - 4.04 / 8.46
     - 3.06
     - 0.553 / 0.427 / 0.127
   * - ff_wcs_3v6_125c
     - 14.6 / 13.6
     - 67.5
     - cases
     - 0
     - 3.92 / 8.16
     - 3.06
     - 0.558 / 0.427 / 0.131
   * - ff_3v0_125c
     - 13.1 / 14.3
     - 66.0
     - decks
     - 0
     - 4.71 / 9.73
     - 2.54
     - 0.560 / 0.426 / 0.135
   * - ss_3v0_125c
     - 16.6 / 17.6
     - 66.5
     - cases
     - not run
     - 4.67 / 9.58
     - not run
     - not run

Both rows hold wherever they were read. The least phase margin read is B's
with 5 pF alone, 56.6 deg at ss_bcs_3v0_m40c at 2.0 V, under the aim of 58
deg (listed in ``signoff/pending`` as pm-aim-58). On the cells of revision
96ae666, whose whole Cc sat on fp2, B read 29.2% at ff_wcs_3v6_125c, 32.2%
at ss_bcs_3v0_125c and 26.7% at ss_bcs_3v6_125c (Design failures, section
"Compensation returned to fp2 alone").

In the 10 MHz setting the ac bench finds no operating point at
ff_wcs_3v0_m40c and ss_bcs_3v6_m40c (Newton, gmin stepping and source
stepping fail from the deck's nodesets, and the bench allows no transient
start); on the cells of revision 96ae666 it failed at fs_3v3_27c and
ff_wcs_3v0_m40c, and on those of revision 0c2f2a4 at ss_bcs_3v6_m40c,
ff_wcs_3v0_m40c and ff_wcs_3v6_m40c. The capacitors carry no direct current
and xrdn moves the bias point only slightly, so Newton's path differs more
than the point. With bw high the startup bench powered the filter up at
ff_wcs_3v0_m40c (start-up 0 us, revision 0c2f2a4), so a bias point exists
there. The edge of the 10 MHz setting at these two crossings is not read;
this stands in ``signoff/pending`` (crossing-ac-10m).

The other crossings, on the same cells:

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - Crossing
     - ugf variation A / B, at most 25%
     - phase margin, at least 55 deg
     - source
   * - sf_3v3_27c
     - not run
     - not run
     - none
   * - fs_3v3_27c
     - not run
     - not run
     - none
   * - ff_3v0_m40c
     - 13.0 / 14.7
     - 60.8
     - decks
   * - tt_wcs_3v3_27c
     - 13.5 / 11.7
     - 67.4
     - decks
   * - tt_bcs_3v3_27c
     - 12.8 / 11.9
     - 59.1
     - decks
   * - ss_3v6_m40c
     - 12.2 / 12.2
     - 62.9
     - decks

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
     - 4.04
     - 8.42
     - 0.556
     - 0.421
     - 0.134
   * - sf_3v3_27c
     - 4.81
     - 9.99
     - 0.559
     - 0.425
     - 0.134
   * - fs_3v3_27c
     - 4.81
     - 10.00
     - 0.555
     - 0.421
     - 0.135
   * - ss_3v0_125c
     - 4.67
     - 9.58
     - 0.564
     - 0.426
     - 0.137
   * - ff_3v0_m40c
     - 4.86
     - 10.13
     - 0.557
     - 0.422
     - 0.135
   * - tt_wcs_3v3_27c
     - 4.00
     - 8.30
     - 0.557
     - 0.423
     - 0.134
   * - tt_bcs_3v3_27c
     - 5.90
     - 12.28
     - 0.557
     - 0.423
     - 0.134

Every figure read lies within its row (edge 3.8 to 6.5 MHz and 7.6 to
13 MHz, thresholds 0.3 to 0.7·vdd, hysteresis at least 0.1·vdd). At
ss_3v6_m40c the 10 MHz edge reads 8.42 MHz, 11% above its limit.
