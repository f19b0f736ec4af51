Behavioural model
=================

model/igf_opamp.va is a Verilog-A model of igf_opamp with the same ports
(vdd, vss, nbias, pbias, inp, inn, out). `make build` compiles it with OpenVAF
into build/model/igf_opamp.osdi. It uses continuous-time constructs only
(ddt, limexp, tanh); cross, timer, transition, idtmod and absdelay compile in
OpenVAF and give wrong results, so none is used. nbias and pbias are
connected and carry no current, because the model's parameters already hold
the bias of the corner they were taken at.

Equations
---------

With vd = V(inp, inn), vcm the mean of V(inp) and V(inn), and every voltage
taken from vss:

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Part
     - Equation
   * - input stage
     - i1 = gm(vcm) · vlin · tanh(vd / vlin), with gm = 2·pi·ft(vcm)·cc and
       vlin = slew_rate·cc / gm, so that the largest current slews cc at
       slew_rate
   * - ft over common mode
     - linear between ft0 to ft16 at 17 points evenly spaced from margin to
       vdd - margin, held flat beyond them
   * - dominant pole
     - node x: cc·dV(x)/dt = i1 - (gm / a0)·(V(x) - vdd/2)
   * - second pole
     - node y: V(y) follows V(x) through one pole at fp2
   * - output headroom
     - vo = V(y) - softplus(V(y) - (vdd - head_high)) + softplus(head_low - V(y)),
       with softplus(u) = knee·ln(1 + exp(u / knee)), so vo is linear between
       the limits and bends within a few knee widths of each
   * - output
     - V(out) = vo - rout·i - lout·di/dt, for the current i into the load
   * - input
     - charge on inp, the integral of cin(V(inp)) from the table's first
       point, with cin linear between cin0 to cin16 at the same points and
       flat beyond them
   * - supply
     - iq from vdd to vss

The integrator is held by a steep exponential current 0.3 V beyond each
output limit, so that it does not wind up while the output clips. The tables'
points follow vdd, so a moving supply also moves charge on inp. cc only
scales gm and is fixed at 1 pF. The load current returns through vss, so the
supply pin carries iq alone.

Parameters
----------

The model bench (`signoff sim signoff/igf.toml model --corner CORNER`, and
row model_edge of `signoff run signoff/igf.toml`) sets every parameter from
runs on the transistors at its own corner, through the netlist that signoff
simulates (igf_opamp extracted from its layout, fingers merged, and igf_bias
on its schematic).

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Parameter
     - Set from
   * - ft0 to ft16
     - open loop with no load (DC feedback through 1 GH, AC into inn) at 17
       common modes from 0.2 V to vdd - 0.2 V: the unity crossing, corrected
       for the second pole so that the model crosses unity where the opamp
       does
   * - a0
     - the same run at mid-supply, 1 / Re(1 / A) at 1 kHz
   * - fp2
     - the same run at mid-supply, from the phase at the unity crossing beyond
       the dominant pole's 90 degrees
   * - rout, lout
     - open-loop output impedance at mid-supply, inputs held: its real part at
       5 MHz, and its imaginary part at the unity crossing taken as an
       inductance
   * - cin0 to cin16
     - admittance of inp of a follower loaded by 10 kohm and 5 pF, at 1 MHz,
       with its input at each of the 17 common modes
   * - head_high, head_low
     - the same follower driven slowly to each rail in a transient, output
       distance from that rail
   * - slew_rate
     - the same follower on 1 V steps about mid-supply, rate from 20% to 80%,
       mean of up and down
   * - iq
     - supply current of the open-loop opamp at mid-supply

Each common-mode point runs as its own ngspice process, started from the
nodesets of a DC sweep along the common mode, with the transient fallback of
the operating point turned off. The bench then runs igf_lpf on transistors
and a copy of it with both opamps replaced by the model, side by side in one
AC run from the same 50 ohm source and the same output load, and prints the
model's -3 dB edge against the transistors' as edge_err_pct. It then sets bw
high and repeats the AC run in the 10 MHz setting, which prints
edge_err_10m_pct (row model_edge_10m, within 5%). The CI run of revision
04c8fba read -0.16, -0.11 and -0.21% in the 5 MHz setting and 0.02, 0.24
and -0.21% in the 10 MHz setting (tt, ss, ff).

inp's capacitance peaks near 1.0 V and 2.2 V at typical, where the input
pairs hand over (124 fF at mid-supply, 188 fF at the peaks), and a 2 Vpp
signal about mid-supply crosses both peaks twice a period. That change is the
filter's main source of distortion, so the model carries it as a table.
What the model leaves out: supply rejection, noise, offset, and the output
current's path through the supply.

Agreement
---------

The model bench in `signoff run signoff/igf.toml` on a clean clone of
revision 37f06a0 (extracted opamp, fingers merged), read from its
command.log at each corner:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_3v3_27c
     - ss_3v0_m40c
     - ff_3v6_125c
   * - edge on transistors
     - 4.835 MHz
     - 4.047 MHz
     - 5.828 MHz
   * - edge on the model
     - 4.828 MHz
     - 4.043 MHz
     - 5.816 MHz
   * - edge_err_pct (row model_edge, within 5%)
     - -0.16
     - -0.10
     - -0.20
   * - ft at mid-supply, open loop with no load
     - 87.0 MHz
     - 74.3 MHz
     - 103.4 MHz
   * - fp2
     - 493 MHz
     - 556 MHz
     - 441 MHz
   * - rout
     - 110.7 ohm
     - 113.1 ohm
     - 111.4 ohm
   * - cin at mid-supply
     - 124.2 fF
     - 124.3 fF
     - 124.6 fF

The planted fault tests/faults/model_gm_in_hertz.patch drops the 2·pi from
gm. With the patch applied to revision 6dc79a2, `signoff sim signoff/igf.toml
model --corner tt_3v3_27c` read edge_err_pct -13.99 and the row missed, and
the faults check of the run above passed, so the row caught it there too.

THD at 1 MHz and 2 Vpp, the thd row's condition, reads -50.7, -55.8 and
-49.6 dBc on the model (`make records` at each corner, the Model records
document) against -51.1, -53.1 and -50.4 dBc on the transistors in the run
above, at tt_3v3_27c, ss_3v0_m40c and ff_3v6_125c.
