# Measurement package

The benches' post commands and the project's tests use the package measure. It reads the data files that an ngspice deck writes into its run folder, computes the figures and prints them as `name = number` lines. Every entry point is run from the project root as `python3 -m measure.NAME`. A relative file path is taken from `$SIGNOFF_DIR` when it is set, otherwise from the working directory.

When an input is missing, empty, garbled or holds a NaN, or when a figure can't be made (too short a record, no unity crossing), the entry point prints `error: ...` on stderr, prints no figure and exits with status 1. A wrong command line exits with status 2.

## Data files

Every data file is written by `wrdata` after these two settings:

```
set wr_singlescale
set wr_vecnames
wrdata FILE vec1 vec2 ...
```

The first row holds the names and the scale (time or frequency) is the first column. A complex vector takes two adjacent columns of the same name, real part first, and the reader joins them by name, never by position. Every vector of an AC plot is complex, including one that is real by nature. Names are matched without regard to case. The same vector must not be listed twice in one `wrdata`, because two adjacent equal names are read as one complex vector.

## Entry points

| Command | Input | Prints |
|---|---|---|
| `measure.thd FILE --node v(out) --f0 1e6 --periods N [--harmonics 2 3 4 5]` | transient | `thd_db`, `h2_dbc` to `h5_dbc` |
| `measure.twotone FILE --out v(out) --in v(in) --periods N [--f1 1e6 --f2 20e6]` | transient | `gain_1mhz_db`, `reject_20mhz_db` |
| `measure.ugf --position P (--points N \| --grid MARGIN STEP [--vdd V])` | one AC file per common-mode point | `ugf_var_pct`, `pm_deg`, `ugf_min_mhz_P`, `ugf_max_mhz_P`, `pm_cm_P` |
| `measure.noise FILE --from F1 --to F2 [--node onoise_spectrum]` | .noise spectrum | `noise_uvrms` |
| `measure.vgs --listing LISTING FILE` | expanded listing and transient | `vgs_max`, and the worst device on stderr |
| `measure.vgs --listing LISTING --nodes` | expanded listing | the node names the transient file must hold |

THD and the two tones are taken over the last N periods of the record (for two tones, periods of the greatest common divisor of the tone frequencies, 1 MHz for 1 and 20 MHz). The record is resampled uniformly by linear interpolation, so the transient needs a maximum step of about a hundredth of the highest harmonic's period. Each amplitude is the DFT at the exact bin of its frequency, and THD is the root sum of squares of harmonics 2 to 5 over the fundamental. A DC offset at out has no effect. `reject_20mhz_db` is the attenuation at 20 MHz, positive in dB.

The noise figure is the root of the trapezoid integral of the squared density from F1 to F2, in uV.

## Loop gain and the ugf bench

The loop is broken at the opamp's output pin `l`, before the node splits to inn, C1 and the next resistor, by a probe with its positive node on the feedback side `x`:

```
vprobe x l dc 0 ac 0
iprobe 0 x dc 0 ac 0
```

Run 1 sets `vprobe` to ac 1 and `iprobe` to ac 0, and run 2 the reverse. With v the voltage at `x` and i = `i(vprobe)` of each run, the loop gain follows Tian's formula (M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for small-signal stability", IEEE Circuits and Devices Magazine, 2001):

T = D / (1 - D), where D = 2 (i1 v2 - v1 i2) + v1 + i2

T equals the return ratio of the opamp when nothing passes back from the feedback side to the output through the opamp, which holds to a close approximation here. The probe reversed, or the runs swapped, gives a loop gain that starts below unity or near 180 degrees, and both are errors.

The unity-gain frequency is the first fall of |A| or |T| through 1, interpolated in log-log. The phase is unwrapped from the lowest frequency, where T must lie within 135 degrees of the positive real axis, and the phase margin is 180 degrees plus the phase of T at its crossing. A loop gain that rises above unity again after the crossing is an error.

Each common-mode point k (0 to N-1) of position P is one file `ugf_P_k.txt`, with no zero padding, holding the complex vectors:

| Name | Content |
|---|---|
| cm | input common mode in V, constant (`0*frequency + value`) |
| a | open-loop gain of the opamp driving its own position's network |
| v1, i1 | v(x) and i(vprobe) of run 1 |
| v2, i2 | v(x) and i(vprobe) of run 2 |

Every run of one point must use the same frequency sweep. One point is written by:

```
alter vseries ac = 1
ac dec 50 1e3 1e10
let a = v(XOUT)/(v(XINP)-v(XINN))
set gain = $curplot
alter vseries ac = 0
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 50 1e3 1e10
let v1 = v(x)
let i1 = i(vprobe)
set run1 = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 1e3 1e10
let cm = 0*frequency + cmv
let a = {$gain}.a
let v1 = {$run1}.v1
let i1 = {$run1}.i1
let v2 = v(x)
let i2 = i(vprobe)
wrdata ugf_a_{$&k}.txt cm a v1 i1 v2 i2
```

XOUT, XINP and XINN are the opamp's own output pin and inputs inside the closed loop, and vseries stands between the output node and XINN alone, so the open-loop gain is read with the out pin driving its own network. A ratio taken in run 1 would leave the pin without its load, because the probe's source stands between the pin and the network.

`--points N` expects exactly N files. `--grid MARGIN STEP` expects the points MARGIN, MARGIN+STEP, ... up to vdd-MARGIN, with vdd from `--vdd` or `$SIGNOFF_VDD`, and checks each file's cm against its place within 1 mV. A missing point, or a file beyond the last one, is an error. `ugf_var_pct` is (max-min)/min of the open-loop unity-gain frequency over all points, and `pm_deg` the least phase margin. With `--margin-only` the column `a` is not read and only `pm_deg` and `pm_cm_P` are printed, for a position whose unity-gain frequency is taken from another file set.

## Gate voltages

`vgs_max` is the largest of |Vg-Vs| and |Vg-Vd| over time and over every sg13g2 MOS device of the expanded netlist, taken at the device's external terminals. The deck writes the listing before the transient and the node voltages after it:

```
listing e > vgs.listing
tran ...
wrdata vgs.txt v(node1) v(node2) ...
```

`measure.vgs --listing vgs.listing --nodes` prints the node list that the `wrdata` line needs. `wrdata vgs.txt all` works as well but also writes each device's internal nodes and branch currents, which makes the file several times larger. A node that a device uses and the file lacks is an error, so a stale node list can't pass.
