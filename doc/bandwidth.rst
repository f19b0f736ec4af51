Second bandwidth
================

The pin bw selects the filter's bandwidth. Low or open gives the 5 MHz
setting, on which every row of the specification is judged, and high gives
10 MHz. The capacitors serve both settings. In the 10 MHz setting a CMOS
switch connects a parallel rppd resistor across each of R1A, R2A, R1B and R2B,
so each section resistance falls to about half. The switch sits in series with
its own parallel resistor, so its on-resistance adds to that branch alone and
moves the section resistance about four times less than a switch that shorted
a segment would.

::

    in ──┬──── R1 5k ────┬──── R2 5k ────┬── inp
         │               │ mid           │
         └─ sw ─ Rp 4.4k ┘└─ sw ─ Rp 4.4k┘
              ▲                ▲
     sn, sp ──┴── gate feeds ──┴── igf_bw ◄── bw

The pin receiver igf_bw makes two gate levels, sn for the NMOS switches and sp
for the PMOS switches. Both sections, igf_rc_a and igf_rc_b, take them through
a gate feed of their own at each switch.

Levels
------

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - bw
     - sn
     - sp
     - Switches
   * - low or open
     - 0.17·vdd
     - 0.79·vdd
     - off; every gate lies within 3.1 V of a node at -0.25 V or vdd + 0.1 V
   * - high
     - vdd
     - vss
     - on, gates at the rails

The off levels sit inside the rails because an off switch needs no drive, and
there they keep the gates within the project's 3.3 V limit when the filter
clips and its nodes overshoot the rails. The on levels are the rails, because
at 3.0 V, slow and cold, the switches' thresholds with body effect approach
1.1 V at mid-supply and a level held inside the rails leaves them nearly off.

Switches and resistors
----------------------

Each switch is an NMOS of 20/0.45 um and a PMOS of 40/0.4 um. It is placed at
the low-impedance end of its branch (in, mid A, out A, mid B), so its junction
and channel charge reach the section through the branch resistor, and neither
terminal lies on opamp B's inp. Its far terminal still reaches inp through the
4.4 kohm parallel resistor, so its junctions act on inp at signal frequencies
through that resistor. C2A and C2B were reduced by 60 fF to take back the off
branches' junctions, which had moved the 5 MHz edge from 4.83 to 4.73 MHz at
typical. The parallel resistors are equal, 4.40 kohm each, sized for a 10 MHz
edge at typical on the extracted opamp. The 10 MHz setting then peaks by about
0.06 dB at typical (ac bench), so no ratio between the branches of R1 and R2
was needed.

The DC resistance of section A from in to inp (R1A and R2A with their
branches), taken by ``make section-r`` (tools/section_r.py, schematic cells of
the revision that added the second bandwidth) from the difference of two DC
sweeps 20 mV apart, moves as follows. The 9% margin of the 10 MHz edge to its
limit at ss_3v0_m40c is the budget for the spread within the 2 Vpp swing.

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 25 25

   * - Corner
     - Setting
     - At vdd/2
     - Within vdd/2 ± 1 V
     - Over 0.2 V to vdd-0.2 V
   * - ss_3v0_m40c
     - 10 MHz
     - 5182 ohm
     - 5132 to 5236 ohm, 2.0%
     - 4817 to 5236 ohm
   * - ss, 3.6 V, -40 C
     - 10 MHz
     - 5150 ohm
     - 5130 to 5199 ohm, 1.4%
     - 4291 to 5199 ohm
   * - tt_3v3_27c
     - 10 MHz
     - 4749 ohm
     - 4722 to 4781 ohm, 1.2%
     - 4248 to 4781 ohm
   * - ff_3v6_125c
     - 10 MHz
     - 4366 ohm
     - 4352 to 4381 ohm, 0.7%
     - 3885 to 4381 ohm
   * - ss_3v0_m40c
     - 5 MHz
     - 10887 ohm
     - 10887 ohm
     - 10049 to 10887 ohm
   * - ff_3v6_125c
     - 5 MHz
     - 9179 ohm
     - 9179 ohm
     - 6668 to 9179 ohm

Within the swing the spread comes from the switches' on-resistance alone.
Outside it the clamps (section Gate feeds and clamps) draw a current that
grows exponentially as the node nears a rail, which appears as a conductance
in parallel with the section, and at ff_3v6_125c in the 5 MHz setting the off
PMOS switches also conduct near vdd, because 0.79·vdd leaves them 0.56 V of
gate-source voltage at 0.2 V from vdd against a threshold of about 0.55 V at
125 C. Both lie outside the 2 Vpp swing, and the ugf rows, which sweep that
far, judge their effect on the opamps.

Gate feeds and clamps
---------------------

Every gate is fed through 200 kohm of rppd and holds 0.3 pF of MIM to vss.
The capacitor keeps the channel's signal off the gate, which would otherwise
follow the signal above vdd. Two small clamps act on each switch. An NMOS
clamp from the NMOS gate to the switch's node conducts once the node comes
within about 0.3 V of vss at 3.6 V, and a PMOS clamp does the same for the
PMOS gate near vdd. A conducting clamp pulls the gate towards its node, which
keeps an on switch within 3.3 V when the filter clips and never turns an off
switch on. The clamps take their gate levels from a string of one PMOS diode,
200 kohm and one NMOS diode per section (5 to 11 uA), whose diodes are 20
times the clamps. A clamp draws a fraction of a microampere with its node at
the string's level, and more, exponentially, beyond it. With a DC input
within 0.3 V of a rail at 3.6 V and bw high, where the ugf rows end, an on
gate at the rail is pulled towards its node only as far as that current
allows. Estimated from the clamp's size, not simulated, the gate stays within
3.3 V at ff_3v6_125c and reaches about 3.33 V at ss, 3.6 V, -40 C, where the
clamp's level lies nearer the rail. No row holds that state, and it is listed
in ``signoff/pending``.

The PMOS switches' NWell is fed from vdd through 500 kohm with 3.4 pF to vss,
a 94 kHz pole. With a pole at 1.6 MHz the 5 MHz setting's supply rejection
fell from 50.8 to 45.1 dB at typical, because the P+ junctions of the off
switches carried the well's ripple into mid and inp.

Pin receiver and drivers
------------------------

An NMOS pair compares bw with a tap of an rppd string, so both thresholds
are ratios of vdd. The pair steers one current of about 5 uA into a
high-state or a low-state branch, and the pin device is cascoded so that it
sees at most 2.3 V with bw at either rail. The pull-down on bw is a long NMOS
of 4/10 um at about 1 uA on the block's own bias string, behind a cascode,
and nothing else of the macro sees the pin.

A second string sets lo (0.17·vdd), p79 (0.79·vdd) and hi (0.83·vdd). The
high-state current, through 400 kohm to lo, makes a logic level between lo
and hi, and two inverters between those rails make the signals low and high,
so no gate of the logic sees more than 0.66·vdd. The outputs are four pass
devices.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Device
     - Connects
     - Gate
     - Conducts
   * - xpn
     - sn to vdd
     - lo or vdd, from an inverter between lo and vdd
     - 10 MHz
   * - xnn
     - sn to lo
     - low
     - 5 MHz
   * - xnp
     - sp to vss
     - vss or hi, from an inverter between vss and hi
     - 10 MHz
   * - xpp
     - sp to p79
     - high
     - 5 MHz

Every gate lies within 3.0 V of every terminal of its device in either state
at 3.6 V, and the largest gate-source or gate-drain voltage of the block
while bw ramps from vss to vdd and back at ff_3v6_125c is 2.99 V (the pin
bench's run, with every node saved). The high state shorts the bottom of the
threshold string to lo, which gives the hysteresis. Both outputs have a DC
path in either state, so every operating point of the filter is found by
Newton from the nodesets. The block draws 49 uA at typical in the 5 MHz
setting and 54 uA in the 10 MHz setting (operating points of the cell alone).

sn and sp carry the supply's ripple, vdd itself in the 10 MHz setting and
fractions of it in the 5 MHz setting. Through the off switches' overlap
capacitance this costs about 3 dB of the 5 MHz setting's supply rejection
(section Figures), and the aim of 45 dB holds.

Figures
-------

The rows of the 10 MHz setting and the specification's rows with the switches
in place are given in the README (section Results), each with the run that
made it.
