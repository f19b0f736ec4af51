Design review
=============

The plan was reviewed before design work against concrete cases at the worst
corner. A second set of cases was raised later from the plan and the
specification alone. Each finding that held is listed below with the run that
covers it. Figures quoted here come from ``signoff sim`` runs of each bench at
each corner on the schematic netlists of revision 2cf42ee, before the keepers
and before the opamp was drawn, unless a row names another run. ``signoff sim`` stands for ``signoff sim signoff/igf.toml
BENCH --corner CORNER`` and ``signoff run`` for the whole configuration.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Current switches at fixed levels inside the overlap give 1.5 times or
       half the nominal gm in a 0.1 V band, since a switch removes 3·I0 while
       the other pair still runs at 4·I0.
     - serious
     - Each switch sits at the common source of the pair that turns off and
       hands three times its current to the other tail through a 1:3 mirror.
       Both levels are replicas of the pairs' own gate-source voltages.
     - ``make gm`` (10 mV steps, three corners), ``ugf`` bench in 25 mV steps
   * - Pairs out of strong inversion: two pairs at I0 give 0.88 of one pair at
       4·I0, and 16% at ss_3v0_m40c.
     - serious
     - Pair length and width from the gm/ID tables (``make gmid``) so that
       2·gm(I0) and gm(4·I0) agree within 1.7% (NMOS) and 3 to 4% (PMOS) at
       typical. At ff the lone NMOS pair lost gm to mobility at 125 C in the
       first cut; the pairs were redesigned after it (finding 13 below).
     - ``make gmid``, ``make gm`` at every corner
   * - The ft budget of 60 MHz ±12% is 27% by (max-min)/min.
     - serious
     - Budget written as (max-min)/min, 15% or less.
     - ``ugf`` bench at every corner
   * - A loop-gain probe in the inn wire of a Sallen-Key follower reads
       A/(1-A·H+), 44 MHz instead of 58 MHz for biquad B.
     - serious
     - The open-loop gain is read as out/(inp-inn) with the opamp in its own
       position, and the phase margin from Tian's probe at the output pin.
     - ``tests/test_loop.py`` (analytic loop A·(1-H+) gives 57.7 and 58.9 MHz,
       the inn-wire reading differs), ``ugf`` bench
   * - Supply rejection budgeted for one follower, while both followers add in
       phase through their noise gains.
     - serious
     - Compensation returned to the vss-side folding node only, with a
       cancelling capacitor from that node to vdd. The filter reads 62.9 to
       64.5 dB at 1 MHz over the three corners.
     - ``psrr`` bench, ``make psrr-opamp`` (Cc split swept at three corners)
   * - A 25% ft step at the pair crossovers gives about -41 dBc at out, against
       -46 dBc.
     - serious
     - The larger error turned out to be the pairs' common-mode current moving
       between the folding nodes at each hand-over. A replica input stage
       returns that current to the folding nodes. The ft bump of the
       hand-over is 0.5% or less of the middle since the redesign of the
       pairs (finding 14 below), and THD reads -47.9, -53.0 and -48.2 dBc.
     - ``thd`` bench at every corner, ``thd_mismatch`` row (5 seeds)
   * - Gate voltages above 3.3 V at a 3.6 V supply (start-up leg, output gates
       in clipping).
     - serious
     - Start-up leg biased from a diode-derived node, start-up capacitor on
       MIM. Clipping is still open (see the second set below).
     - ``vgs_max`` rows of the ``startup``, ``job`` and ``clip`` benches
   * - An input written as 0.5·v(vdd) makes the supply rejection read 6 dB
       whatever the opamps do, and a 100 us ramp makes the start-up read the
       ramp.
     - serious
     - Every bench drives in from its own DC source at {vdd/2}. Start-up is
       judged on the reference and on out - in of each follower.
     - ``psrr`` and ``startup`` benches
   * - A failed operating point turns into a transient, and a dead reference
       gives no crossing while (max-min)/min of the points found still passes.
     - serious
     - Every AC, noise and operating-point bench checks the reference current
       and out - in of each follower and stops with an error otherwise. A
       missing ugf point is an error in ``measure.ugf``.
     - every bench; the planted fault ``startup_injector_node`` (injector
       on nbias) reads 1000 us on the ``startup`` row
   * - Offset budget with the real mid-range gm reaches 20.3 mV.
     - serious
     - Summing sources and sinks sized for their share, pairs of 40 um²
       (NMOS) and 13 um² (PMOS) as four instances per device. The offset row
       reads 6.9, 6.6 and 7.3 mV. The PMOS pair's own share misses its
       budget (``offset-pair-budget`` in ``signoff/pending``).
     - ``offset`` bench (30 seeds), ``make offset-sys`` and
       ``make offset-shares``
   * - Noise integrated over 5 MHz instead of the 51 MHz noise bandwidth.
     - minor
     - Budget corrected. The filter reads 93.0 to 94.4 uVrms over the
       corners.
     - ``noise`` bench
   * - At 0.2 V the NMOS tail had no path and the summing branches lost 2·I0.
     - serious
     - Every tail has a path through its switch at every common mode.
     - ``make gm`` prints the folding-node currents

Cases raised later
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The two 1:3 mirrors can latch the input stage at high current after a
       supply ramp or dip, with the reference and out - in still looking
       right.
     - serious
     - A latch guard pulls four times the NMOS switch current out of the PMOS
       switch's mirror input, so the loop gain through the mirrors is negative
       while both switches conduct.
     - ``dip`` bench (input following vdd/2, dip to 2.0 V, supply current
       after over before), ``benches/study/input_latch.sp``
   * - THD is judged without mismatch, while the offset difference between
       the two pairs steps with the signal.
     - serious
     - A row of the project's own holds THD to -46 dBc under mismatch with
       five fixed seeds at every corner.
     - ``thd_mismatch`` row on the ``thd`` bench
   * - No bench applies the 5 pF and 10 kohm that the port table allows, so
       opamp B's phase margin can be read unloaded.
     - serious
     - Every filter bench and opamp B's ugf position carry 5 pF in parallel
       with 10 kohm to a fixed vdd/2. The phase margin of B is also taken
       with 5 pF alone and with no external load, and the worst is judged.
     - ``ugf`` bench (positions b, b5 and bu)
   * - Clipping can put more than 3.3 V on a device, and no bench clips the
       filter.
     - serious
     - Still open. Driving the input from rail to rail puts 3.43 V at
       tt_3v3_27c and 3.69 V at ff_3v6_125c gate-drain on opamp B's NMOS
       input device, because inpb undershoots vss while its folding node
       rises near vdd (finding 17 below).
     - ``clip`` bench (row ``vgs_max_clip``), listed in ``signoff/pending``

Review of the revision after the first cut
------------------------------------------

The first cut missed the ugf row at ff_3v6_125c, the offset, THD under
mismatch and the gate voltage in clipping. The plan's design review traced
these to the input stage in its findings 13 to 19, listed below with their
fixes as built. The
figures are on the schematic, from the runs named in each row. Since revision
453a998 every row runs on the extracted opamp in CI too; the README's results
give those figures, and the Design failures document the changes that the
extraction needed (sections "Phase margin of the extracted opamp" and "Fifth
harmonic at the filter edge under mismatch").

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Long channels move the pairs away from the square law: gm(4·I0) over
       2·gm(I0) lies near 1.07 to 1.09 and moves with the corner, so a plain
       1:3 hand-over cannot give flat plateaus.
     - serious
     - Channel lengths from the gm/ID tables for a ratio that is the same at
       the three corners (NMOS at 1.5 um, PMOS at 0.5 um near weak inversion),
       and the current handed over set by degenerated 1:1 mirrors for that
       ratio. ``make gmid`` gives 1.137, 1.160 and 1.097 at tt, ss and ff for the
       NMOS device (5.7% spread against the aim of 3%) and 1.087, 1.094 and
       1.062 for the PMOS device (3.0%).
     - ``make gmid`` (ratio at the three corners), ``make gm`` (plateaus and
       middle at the three corners)
   * - The ft sub-budgets exceeded their totals: plateaus 4% apart, an 8% bump
       and 5% of rail droop add to more than 15%.
     - serious
     - Plateaus centred on ft rather than gm, output devices at the PDK's
       minimum length, tails at 2·I0. The ugf row reads 6.1/6.5% (A/B) at tt, 7.2/7.8% at ss and
       12.8/11.5% at ff against 25%. The 7% band over vdd/2 ± 1 V is missed at
       ss and in A at ff, and the rail droop at ff is 7.4% against 5%
       (``ft-budget`` in ``signoff/pending``).
     - ``ugf`` bench at the three corners, split per cause by
       ``python3 tools/gm_sweep.py --ugf`` in the input stage document; ``thd``
       bench
   * - Pairs sized for offset load inp, and the replica stage's gates on inp
       double that load.
     - serious
     - The replica stage takes its gates from inn. The switches are as wide as
       both pair devices, which spreads each hand-over. A row of the
       project's own holds inp's capacitance change under 75 fF. The row reads 70.8, 69.0 and 73.9 fF at tt, ss and ff.
     - ``inp_cap`` bench and row ``inp_cap_change`` at the three corners
   * - Overlapped transitions and the latch guard: the ideal square-root
       transfer's gain exceeds the guard ratio of 4 once the leaving pair is
       below 16% of its current.
     - serious
     - The shaping is done by 1:1 mirrors whose diodes are degenerated by
       rppd resistors. Their incremental gain stays at or below 1 and the
       current handed over grows towards the end of the hand-over, so the
       guard ratio of 4 lies above the shaper's gain at every switch current.
       In ft the hand-over peaks lie 0.5% or less above the highest
       plateau, and the dip row reads 1.00 at the three corners.
     - ``make gm`` (bump at each hand-over), ``dip`` bench and row
       ``dip_recovery`` at the three corners
   * - Drain cascodes have no headroom at the rail ends, and a fixed clamp on
       the folding node conducts in normal operation.
     - serious
     - Still open. A clamp enabled by the pair's own switch current was tried
       in seven forms, and none met 3.3 V at both tt_3v3_27c and ff_3v6_125c
       without leaking into the folding nodes in normal operation. A clamp
       held off by a level that follows the pair's gate met it at every
       corner, but its level capacitors raised the change of inp's
       capacitance to 383 fF and cut the phase margin to 54.3 degrees at ff
       (Design failures, section "Gate-drain voltage in clipping", forms 8
       to 10). No clamp is in the cell. The row reads 3.43 V at tt, 3.12 V
       at ss and 3.69 V at ff.
     - ``clip`` bench (row ``vgs_max_clip``), listed in ``signoff/pending``
   * - The PMOS switch's bulk is on csp, while the plan put it in the tail's
       NWell.
     - minor
     - The PMOS switch keeps its bulk on csp (igf_input, xmps), and the
       layout places its instances at both ends of the PMOS pair's rows, in
       the pair's NWell tied to csp.
     - lvs of the drawn opamp (``signoff run signoff/opamp.toml``, Magic and
       netgen) and ``make klayout-lvs`` (the PDK's KLayout deck)
   * - A planted layout fault that flips a device in the centroid keeps its
       connectivity, so no check sees it.
     - minor
     - The layout fault leaves out the via that joins the output stage to
       the out port line, so out opens.
     - planted fault ``layout_out_via`` in ``signoff/opamp.toml``, caught by
       lvs

Third review: the second bandwidth and the drawn macro
------------------------------------------------------

The sections on the second bandwidth, the input stage as built and the whole
macro drawn were reviewed against the built cells. The findings below cover
the second bandwidth; the drawn macro is later work. Figures are from the
``signoff run`` named in the README's second results table unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Switch gates held 0.4 V inside the rails leave the switches nearly off
       at mid-supply at ss_3v0_m40c, so the 10 MHz edge falls and Ron swings
       20:1 with the signal.
     - serious
     - The on levels are the rails (sn at vdd, sp at vss). Each
       resistor has a parallel branch with its switch in series, so Ron is
       diluted. The DC resistance of section A moves by 2.0% within
       vdd/2 ± 1 V at ss_3v0_m40c and by 1.4% at ss, 3.6 V, -40 C in the
       10 MHz setting (``make section-r``), against a 9% margin of the edge.
     - rows ``edge_10m`` and ``thd_10m`` at every corner, ``make section-r``,
       ``make crossings`` (edge_10m at ss_3v6_m40c)
   * - Gate voltage of the switches in clipping: an off PMOS at vdd - 0.4 V
       sees 3.43 V against a node at -0.23 V, and an on NMOS 3.43 V.
     - serious
     - The off levels are 0.17·vdd and 0.79·vdd, within 3.1 V of a node at
       -0.25 V or vdd + 0.1 V. Clamps pull an on gate towards its node once
       the node comes within about 0.3 V of the opposite rail at 3.6 V. The
       bw path's figure ``vgs_bw_max`` is printed apart from the opamp's.
     - rows ``vgs_bw_max_job``, ``vgs_bw_max_job_10m``, ``vgs_bw_max_clip``,
       ``vgs_bw_max_clip_10m``
   * - Supply rejection through the switches' gates and NWells.
     - serious
     - The NWell of the PMOS switches is fed through 500 kohm with 3.4 pF,
       a 94 kHz pole, and the switches sit at the low-impedance end of their
       branch. sn and sp are not filtered: in the 5 MHz setting they reach
       the signal only through the off switches' overlap capacitance, which
       costs about 3 dB at 1 MHz. The sum of C·Rt over the switch terminals
       was not computed; the psrr bench in both settings judges the result.
     - rows ``psrr`` and ``psrr_10m`` at every corner
   * - The 10 MHz target ignored the recorded RC spread.
     - serious
     - Target 10 MHz at typical on the extracted opamp; the corners then lie
       near 8.4 and 12.1 MHz.
     - row ``edge_10m``, ``make crossings``
   * - CI time stated from the first cut.
     - serious
     - CI's time is measured on a clean clone. With the 10 MHz rows and the
       pin receiver in every filter it exceeds the 30 minute aim (README,
       section Results), and the excess is listed in ``signoff/pending``.
     - ``bash .ci/run`` wall time
   * - Q arithmetic and the ratio of the parallel resistors.
     - minor
     - The parallel resistors were sized from ac runs of the 10 MHz setting
       at typical. Equal resistors of 4.40 kohm give a peak of 0.06 dB, so no
       ratio was needed.
     - row ``edge_10m``, ac bench at typical
   * - A pull-down made by a unit mirror of nbias carries I0 and passes the
       pin's edges into nbias.
     - minor
     - The pull-down is a 4/10 um NMOS of about 1 uA on igf_bw's own bias
       string, behind a cascode. igf_bw takes no bias line from igf_bias.
     - row ``open_pin`` (mode bench)
   * - The locked edge and 20 MHz rejection cannot hold at 10 MHz.
     - minor
     - The 10 MHz rows carry names of their own (``edge_10m``,
       ``stopband_10m`` at 40 MHz), and the specification's rows are judged
       in the 5 MHz setting.
     - signoff/igf.toml
   * - A switch junction on inpb would escape the inp capacitance row.
     - minor
     - R2B's switch sits at mid B. Its far terminal reaches inpb through the
       4.4 kohm parallel resistor, so its junctions still act on inpb at
       signal frequencies through that resistor. THD in the 5 MHz setting is
       unchanged within 0.1 dB.
     - cells/igf_rc_b.spice read for this row; rows ``inp_cap_change`` and
       ``thd``
   * - The opamps' load changes with the setting.
     - minor
     - Stated. The ugf rows of the 10 MHz setting judge it.
     - rows ``ugf_variation_10m`` and ``phase_margin_10m``
   * - The drawn passives take about twice the bare MIM area.
     - minor
     - Stated. The passives are not drawn yet.
     - listed in ``signoff/pending`` (bias-and-passives-layout)
   * - B's gain was read with the probe's source between out pin and
       network, and 5 pF alone was never applied.
     - serious
     - Gain read through a source in series with inn, position b5 added;
       Cc of 1.35 pF split evenly between fp2 and fn2, so that B's ft no
       longer follows its load current.
     - ``ugf`` bench, signoff/cases.toml
   * - Slow transistors met bcs passives only cold; hot at 3.0 V, B missed
       the ugf and phase margin rows.
     - serious
     - Crossing kept in cases. Cc of 1.35 pF with slower return gates holds
       the margin; Cc split between the folding nodes, xrdn at 45 um, holds
       B's ugf.
     - ``ugf`` bench, signoff/cases.toml
