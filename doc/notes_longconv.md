# LEWT long conversions and the time step of the channel deck

## 1 Result

The 4096-cycle channel conversion follows the DC ratio within about 1.3
counts at every corner and temperature once it is simulated at a 5 ns Gear
step. The larger excess of design review case R24 (up to +17.8 counts) came
from the channel deck's 20 ns trapezoidal step, which moves the two
transition charges of the modulator apart by about 3 fC a pair at tt and
27 C. The circuit needs no change. The channel deck now runs at the 5 ns Gear
step of model_channel.sp, and a new project row (departure) holds the
converted ratio to the DC ratio on that step.

The full conversions below were run with `signoff sim` on
signoff/long/lewt_long.toml, with the extracted bias core and mirror bank and
the schematics of lewt_power, lewt_integrator and lewt_comparator (the run
folders' cells.spice). The count is the logic's result and the DC ratio is the
front-end copy's (long_ratio.sp).

| Corner | Temp (C) | 4096 x DC ratio | Excess at 20 ns trap. (R24) | Count at 5 ns Gear | Excess | Run time |
|---|---|---|---|---|---|---|
| tt      | 27 | 2092.03 | +5.0  | 2093 | +1.0 | 65.5 min |
| ss_cold | 27 | 2090.93 | +17.1 | 2091 | +0.1 | 65.8 min |
| ff_hot  | 27 | 2092.93 | +9.1  | stopped at period 150 | | |

The ff_hot run was stopped at period 150 of 4096 at 15:56, when it ran at
about 30 periods a minute on the shared machine and could not have finished
before the others, to free its core for the shorter runs of section 2. The
other seven corner and temperature points were not run for 4096 cycles at
either step. The run times are wall times with 7 to 12 ngspice runs of other
work on the 8 cores.

## 2 Residue-corrected departure

The departure is the ones of periods 2 onwards less the periods times the
DC ratio, less the charge left on C_int, divided by the periods and scaled
to 4096 cycles. The charge is read as C_int (out - vg) 5 ns before the rising
edges that bound the window, and the window ends on the bit that it started
after, with v_int nearest its start among the last 32 edges, so that the
residue stays small and the corner spread of C_int (taken as the drawn
3.1 pF, within about 13 % at the cap corners) moves the result by less than
0.01 count. Over 400 periods this resolves about 0.02 count per 4096, or
5e-6 in the ratio.

The table lists each point at both steps, from runs of 400 periods (the full
run where one exists), beside the transfer bench's prediction (4096 times its
delta_mu) and the 20 ns excess of R24.

| Corner | Temp (C) | 20 ns trap. | 5 ns Gear | Transfer bench | R24, 20 ns count |
|---|---|---|---|---|---|
| tt      | -40 | | +1.32 | +0.94 | +6.1  |
| tt      | 27  | +5.01 | +0.60 | +0.83 | +5.0  |
| tt      | 85  | | +0.04 | +0.57 | -0.4  |
| ss_cold | -40 | | +1.09 | +0.75 | +17.8 |
| ss_cold | 27  | +17.02 | +0.34 | +0.38 | +17.1 |
| ss_cold | 85  | | +0.16 | +0.09 | +0.1  |
| ff_hot  | -40 | | +1.24 | +0.87 | +0.6  |
| ff_hot  | 27  | +8.02 | +0.63 | +0.78 | +9.1  |
| ff_hot  | 85  | | +0.10 | +0.59 | +7.4  |

At tt and 27 C the departure is even over the conversion at both steps. At
5 ns each block of about 128 periods of the full run gives +0.013 to +0.019
count (+0.60 per 4096), and at 20 ns +0.141 to +0.167 count. The 20 ns
windows reproduce the 20 ns counts of R24 at tt and ss_cold within 0.1 count,
and at ff_hot within 1.1 counts, so the long deck stands for the channel
deck. The transfer bench reproduces every 5 ns figure within 0.55 count.

Runs: `JOBS=1 CORNERS=C TEMPS=T STEPS=S CYCLES=400 signoff/long/run.sh` for
each point, and `signoff sim signoff/long/lewt_long.toml long_conversion
--corner C --at temp=27 --at long_gear=1 --at long_step=5e-9 --samples 0 -j 1`
for the full runs. The transfer figures are from `signoff sim
signoff/lewt.toml transfer --corner C --samples 0`, which printed delta_mu of
0.00023, 0.000203 and 0.000139 at tt, 0.000182, 0.000093 and 0.000021 at
ss_cold, and 0.000213, 0.000191 and 0.000143 at ff_hot (-40, 27, 85 C).
Every table of this section is also in doc/long_conversions.md, which
benches/post/long_conversion.tcl writes from the run folders.

## 3 Notes

### 3.1 The 20 ns step moved the transition charges

The charge of each kind of period was taken from the 400-period runs at tt and
27 C as C_int times the change of v_int, less the steady current of its bit
(C_int 3.058 pF from the committed tt parameters). The table compares the two
steps.

| Period | 20 ns trap. | 5 ns Gear |
|---|---|---|
| 0 after 0 | +0.01 fC   | +0.01 fC   |
| 1 after 0 | -75.47 fC  | -80.91 fC  |
| 0 after 1 | +72.28 fC  | +80.57 fC  |
| 1 after 1 | -0.20 fC   | -0.20 fC   |
| pair sum  | -3.19 fC   | -0.34 fC   |

At a ratio near 0.5 a 4096-cycle conversion holds about 1630 transition pairs.
A pair sum of -3.19 fC against I_REF T (0.986 pC) takes 5.3 counts of charge
off the integrator, which the loop makes up with about five more ones. At
5 ns the same count gives 0.56, close to the measured +0.60. The moved
charges agree with section 8.4 of the design notes (-74.6 and +72.0 fC at
20 ns) and with its cause in section 5.3, the SR latch settling in its other
state within a long time step before clkr. The excess was therefore the
bench's, and it grows evenly with the length of the run, so the 128-cycle
rows carried about 0.14 count of it at tt and 0.5 count at ss_cold.

Fix: the channel deck runs by Gear integration at a 5 ns maximum step, as
model_channel.sp does. The count error at tt and 27 C moved from -0.376 to
+0.624 (one more one in 128).

### 3.2 Cost of the finer step in the channel deck

The channel deck was run at tt and 27 C in three forms from the same
worktree (`signoff sim` on a trial configuration, not committed). The times
are wall times from deck to results, with 7 to 9 runs on the 8 cores.

| Channel deck | Time |
|---|---|
| 20 ns trapezoidal, copy running | 184 s |
| 5 ns Gear, copy running | 329 s |
| 5 ns Gear, copy powered down after 61 us | 312 s |

The finer step costs about 1.8 times the run, about +25 single-core minutes
per CI run over the 11 channel runs, or 3 minutes on 8 cores. Powering down
the front-end copy once its currents are read saved only 5 %, because its
devices are still evaluated at every step, and was not kept. A shorter WAKE
in the bench's logic build was not tried, because the copy reads I_VBE from 50
to 60 us and the channel must convert after the bias has settled. The
departure row (section 4) could instead be printed by the channel bench's post
from the same run, which would take back its own 13.5 minutes.

### 3.3 A bit log for runs that cannot finish

ngspice in batch mode writes its vectors only when the transient ends, and a
`stop when` followed by `resume` in a .control block did not go on past the
first stop, so a long run that is stopped leaves nothing. The 4096-cycle
logic build carries a second root module, benches/long_monitor.sv, which logs
each sample that lewt_control takes, with its running count of ones, and
flushes each line. Icarus runs both modules under d_cosim, and the table
reads a stopped run's last line.

### 3.4 An empty step list ran the whole matrix

signoff/long/run.sh first read STEPS with `${STEPS:-...}`, so STEPS="" for
the DC ratios alone ran the full 18-run matrix. It reads `${STEPS-...}` now.

## 4 Departure row

The project row departure bounds the converted ratio less the DC ratio, from
the residue-corrected balance of one 128-cycle conversion at a 5 ns Gear step
(benches/departure.sp, post benches/post/departure.tcl), at each corner at its
own temperature. Its figure is in C at 644.6 C per unit of ratio, within
±0.25 C (0.00039 in the ratio). The transfer row allows a 0.5 C move of the
same difference over temperature after the 27 C trim, and any two points
within ±0.25 C differ by no more than that. The figure resolves about 0.00004
in the ratio (0.03 C), within the 0.0002 asked, of which the C_int corner
spread gives up to 0.03 C.

The row was run once at each corner (`signoff sim signoff/lewt.toml departure
--corner C --samples 0 -j 1`), with the results below.

| Corner | Temp (C) | Balance (count) | Departure (ppm) | Figure (C) | Run time |
|---|---|---|---|---|---|
| tt      | 27  | +0.0144 | +149.7 | +0.0965 | 285 s |
| ss_cold | -40 | +0.0218 | +196.6 | +0.1267 | 257 s |
| ff_hot  | 85  | -0.0070 | -56.5  | -0.0364 | 269 s |

The row adds three runs, about 13.5 single-core minutes per CI run. Whether
signoff shares a run between rows of the same bench and corner was not
checked.

## 5 Model and transfer bench against the long conversion

The model bench was run once at each corner (`signoff sim signoff/lewt.toml
model --corner C --samples 0 -j 1`, 308, 293 and 300 s), and its 4096-cycle
model was run on the parameter files that it wrote at the corner's own supply
(`vvp -n model_4096.vvp +lewt_params=params_V_T.txt` in the run folder, 27 C
being outside its 5 C grid). The table compares it with the transistors: the
count of the full 5 ns run where one exists, else 4096 times the DC ratio
plus the 5 ns departure of section 2.

| Corner | Temp (C) | Transistors, 5 ns | Model | Model less transistors |
|---|---|---|---|---|
| tt      | -40 | 1664.2 | 1664 | -0.2 |
| tt      | 27  | 2093   | 2093 | 0    |
| tt      | 85  | 2458.4 | 2459 | +0.6 |
| ss_cold | -40 | 1663.3 | 1663 | -0.3 |
| ss_cold | 27  | 2091   | 2091 | 0    |
| ss_cold | 85  | 2457.1 | 2457 | -0.1 |
| ff_hot  | -40 | 1664.6 | 1664 | -0.6 |
| ff_hot  | 27  | 2093.6 | 2094 | +0.4 |
| ff_hot  | 85  | 2459.7 | 2460 | +0.3 |

The model is within one count at every point, and the transfer bench's
prediction within 0.55 count (section 2). The committed tt parameters
(rtl/tb/params) give the same tt counts, 1664, 2093 and 2459. Neither the
model nor its bench needs a change for this: its channel deck already runs
at the 5 ns Gear step and its transfer runs at 2 ns. The model bench runs also
gave model_agreement 0 counts and model_balance +0.0029, +0.0002 and +0.0012
count at tt, ss_cold and ff_hot.

After the 27 C trim the 5 ns departures move a reading by at most 0.12 C
(ss_cold, -40 C) over the range, against the -0.84 to -2.67 C that the 20 ns
counts implied in R24.

## 6 Not run

- 4096-cycle conversions at -40 and 85 C at any corner, at either step, and
  at ff_hot and 27 C (stopped at period 150). Their departures come from the
  400-period runs of section 2.
- The 4096-cycle 20 ns runs in the long deck. The 20 ns figures of R24 were
  reproduced by 400-period windows at 27 C only.
- `signoff run`, `.ci/run` and `make check`.
