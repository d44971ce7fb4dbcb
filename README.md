# LEWT

LEWT is a power-gated temperature-to-digital macro on SKY130 for a cold-chain
RFID sensor tag. A substrate pnp pair biased at 1:8 sets a PTAT current
I_TEMP, a second pnp and resistor set I_VBE = VBE/R2, and a first-order
current-mode delta-sigma loop digitises

    mu = I_TEMP / (I_TEMP + I_VBE)

which is nearly proportional to absolute temperature (about 0.41 at -40 C and
0.60 at 85 C). Synthesisable control logic wakes the analog channel, runs the
conversion window, counts the ones and subtracts a one-point trim word, and
can remove the curvature of VBE and apply a gain word set at a second trim
temperature (datasheet, section 9). The
macro draws 16 uA while converting and under 0.1 uA when powered down.

## 1 Block diagram

The analog channel lewt_channel joins five leaf cells. The control logic runs
in the digital domain and reaches the channel through kit standard cells.

```
                 en rst_int run                         clk
  lewt_control ---------------------> +-------------+   |
   (RTL, sky130hd)                    | lewt_power  |   |
        ^                             | buffers,    |   |
        |                             | power-down, |   |
        |                             | start-up    |   |
        |                             +------+------+   |
        |                    vbp vbv vcp vbn |          |
        |       +----------------+    +------v-------+  |
        |       | lewt_bias_core |--->| lewt_mirror_ |  |
        |       | PTAT 1:8 loop, |vcm | bank         |  |
        |       | VBE/R2 loop,   |    | I_TEMP into  |  |
        |       | vcm            |    | vg unless bit|  |
        |       +----------------+    | I_VBE from vg|  |
        |                             | when bit     |  |
        |                             +------+-------+  |
        |                                    | vg       |
        |                             +------v-------+  |
        |                             | lewt_        |  |
        |                             | integrator   |  |
        |                             | C_int 3.1 pF |  |
        |                             +------+-------+  |
        |          bit                       | out      |
        +---------------------------- +------v-------+  |
                                      | lewt_        |<-+
                                      | comparator   |
                                      +--------------+
```

## 2 Results

The table below gives every limit of the specification and the project's own
rows with their worst value over the corners tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C) and ff_hot (1.98 V, 85 C) and over the temperatures a row names. All
figures are from one run of `.ci/run` (that is, `make check`, with
`signoff run` on signoff/lewt.toml, lewt_bias_core.toml, lewt_crossing.toml,
lewt_mirror_bank.toml and lewt_trim.toml) on a clean clone of the commit
that runs the model bench's ngspice decks one after another, on 2026-12-25,
which took 28.5 minutes on 8 cores: 15.5 minutes in the specification pass
of signoff/lewt.toml and 11.7 in its four planted faults. Every value in
the table is also that of the run of the commit that added the dem input to
the logic, on 2026-12-24, which took 33.3 minutes (22.0 and 9.2), and the
specification pass on 4 cores wrote the same values.csv with the model
bench's runs side by side and one after another (design notes, section
10.4). The runs of the trim arithmetic took 30.6 to 33.1 minutes (design
notes, section 13.5).
The model bench runs its ngspice decks one after another, on the one core
that signoff counts for it, about 5.5 minutes a run at tt (design notes,
section 10.4). It runs twice at each corner and three more times for each
of the two faults that its rows catch. The source column says which cells
the figure was simulated from.
"Extracted" means that the bias core and the mirror bank are simulated from
their capacitance-only extraction and the other cells from their schematics.

| Row | Limit | Value | Source |
|---|---|---|---|
| inaccuracy after one-point trim, -40 to 85 C, 1.62 to 1.98 V | 3.0 C | 0.77 C (ff_hot) | extracted |
| inaccuracy after trim, 0 to 70 C (stretch) | 1.5 C | 0.36 C (ss_cold) | extracted |
| mismatch sigma after trim, -40 C, 30 samples at each corner | 0.7 C | 0.69 C (ss_cold) | extracted |
| mismatch sigma after trim, 85 C, 30 samples at each corner | 0.7 C | 0.42 C (ss_cold) | extracted |
| mismatch sigma before trim, 27 C, tt (reported) | none | 2.39 C | extracted |
| count error, 128 cycles, tt at -40, 27 and 85 C | ±2 | 0.62 (27 C) | extracted |
| count error, 128 cycles, each corner at its own temperature | ±2 | 0.62 (tt) | extracted |
| count error, 128 cycles, 27 C at every corner | ±2 | 0.66 (ss_cold) | extracted |
| count error, start 20 mV off the threshold (project row) | ±2 | -0.38 | extracted |
| transfer error after trim, -40 to 85 C (project row) | 0.5 C | 0.059 C (ss_cold) | extracted |
| converted less DC ratio, residue-corrected 128 cycles, each corner at its own temperature (project row) | ±0.25 C | +0.13 C (ss_cold) | extracted |
| active current, tt | 25 uA | 15.8 uA | extracted |
| power-down current, -40 to 85 C | 0.5 uA | 0.075 uA (ff_hot, 85 C) | extracted |
| wake-up to 1 % of the final ratio | 50 us | 21.35 us (ss_cold) | extracted |
| bias error after 10 us and 1 ms supply ramps | 1 % | 0.003 % (ss_cold) | extracted |
| integrator phase margin, extracted bank as load | 55 deg | 69.3 deg (ff_hot) | extracted |
| bias loop phase margin | 45 deg | 50.9 deg (ff_hot) | extracted |
| bias core alone, loop phase margin (project row) | 45 deg | 50.9 deg (ff_hot) | extracted core |
| mirror bank alone, charge per steering transition (project row) | 2 fC | 1.90 fC (ff_hot) | extracted bank |
| DRC errors and LVS of the drawn cells | 0, match | 0, match | layout |
| logic bench failures, RTL around the model | 0 | 0 | RTL and model |
| logic setup and hold slack | 0 ns | 300.1 ns and 0.24 ns | routed sky130hd |
| logic DRC and antenna violations | 0 | 0 and 0 | routed sky130hd |
| model minus transistor count, 128 cycles at 27 C | ±2 | 0 | model and extracted |
| model minus transistor balance, 128 cycles at 27 C (project row) | ±0.05 | +0.005 (tt) | model and extracted |
| model minus transistor out - vg, the model's latch following the transistors' bits, edges 2 to 128 at 27 C (project row) | 3.0 mV | 1.48 mV (tt) | model and extracted |
| model decisions differing outside the band that the transistors leave unresolved (project row) | 0 | 0 | model and extracted |
| 4096-cycle model inaccuracy after trim (stretch 2 C, project row 3 C) | 2 C | 0.60 C (tt, ff_hot) | model |
| inaccuracy after one-point trim with the curvature term, 4096-cycle counts through the logic (project row, pending) | 0.35 C | 0.380 C (ss_cold) | extracted and RTL |
| inaccuracy after two-point trim at 27 and -40 C with the curvature term (project row) | 0.25 C | 0.236 C (ss_cold) | extracted and RTL |
| mismatch sigma after two-point trim at -20 and 0 C, 30 samples at each corner (project rows) | 0.25 C | 0.071 C (tt) and 0.067 C (tt) | extracted and RTL |
| mismatch sigma after two-point trim at 60 C, 30 samples at each corner (project row) | 0.25 C | 0.146 C (ss_cold) | extracted and RTL |
| mismatch sigma after two-point trim at 85 C, 30 samples at each corner (project row, pending) | 0.25 C | 0.269 C (ss_cold) | extracted and RTL |

`make crossings` runs the short benches at every combination of process
(tt, ss, ff, sf, fs), supply (1.62, 1.98 V), temperature (-40, 85 C) and
passives (low, high), and at ten named crossings. The slowest wake-up of the
50 is 22.8 us (fs, 1.62 V, -40 C, high passives) against the 50 us limit and
a 45 us target; before vbv was joined to vbp at wake it was 57.35 us (design
notes, section 11). The crossing cases kept in signoff/lewt_crossing.toml
(crossing_inaccuracy, crossing_startup and crossing_wakeup) are met on the
schematics of the undrawn cells. Their rows stay open in signoff/pending,
because a configuration of kind analog judges a row only when every cell of
its bench is drawn. The full crossing table is doc/crossings.md, made by
`JOBS=3 make crossings`.

The drawn cells are shown below. The bias core measures 296 by 338 um with
2.6 pF of extracted wiring, and the mirror bank 138 by 48 um with 0.57 pF.

The matched groups are drawn in common-centroid form. Q1 sits at the centre
of the 3 by 3 pnp array. M1 to M4 form one row of W = 4 um units (ABCDDCBA)
with dummies at both ends, and MT and MV one row in the bank (dummy, MT, MV,
MV, MT, dummy), each unit stacked with its cascode on a strapped mid node. R1's
three segments sit at places 7, 21 and 35 of the one array of 43 segments, so
their centroid is the array's centre. NR1 and NR2 and both loop amplifier input pairs are ABBA.

![bias core layout](doc/lewt_bias_core_layout.png)

![mirror bank layout](doc/lewt_mirror_bank_layout.png)

`signoff run` also applies six planted faults, each a patch in tests/faults
that starts by saying it is a deliberate test bug, to a copy of the project
and requires the row below to fail.

| Fault | Patch to | Row that must fail |
|---|---|---|
| miller_cap_digit, the Miller capacitor with a dropped digit | xschem/lewt_integrator.sch | integrator_pm |
| bank_mid_node, a mistyped strap of the bank's mid nodes | layout/lewt_mirror_bank.tcl | LVS of lewt_mirror_bank |
| offset_zero_extend, the trim word zero-extended | rtl/lewt_control.sv | logic_bench |
| gain_rounding_dropped, the gain product cut instead of rounded | rtl/lewt_control.sv | trim_logic_bench (signoff/lewt_trim.toml) |
| latch_clear_ungated, the SR latch's clear gated by clk, not clkr | xschem/lewt_comparator.sch | model_inaccuracy |
| transition_charges_dropped, the model's transition charges written as zero | benches/post/model.tcl | model_trajectory |

The datasheet, doc/datasheet.md, gives the curves behind these rows, the
mismatch contribution of each device group, the model and what was not
simulated. Open items are listed in signoff/pending.

## 3 Ports

The analog top lewt_channel has the ports VDDA, VSSA, clk, en, rst_int, run and
bit. Its leaf cells are listed in the following table.

| Cell | Ports |
|---|---|
| lewt_bias_core | VDDA VSSA vbp vbv vcp vcm vbn vbp_amp vbv_amp |
| lewt_mirror_bank | VDDA VSSA vbp vbv vcp bit bitb runa vg vcm |
| lewt_integrator | VDDA VSSA vbp vcm vg out ao rst rstb |
| lewt_comparator | VDDA VSSA clk runa runb inp inn bit bitb |
| lewt_power | VDDA VSSA en rst_int run ena enb rst rstb runa runb vbp vbv vcp vbn |

vbp_amp and vbv_amp are the bias loop amplifier outputs, joined to vbp and vbv
in lewt_channel and opened only by the loop-gain bench. The integrator's ao is
joined to out in the same way. The control logic lewt_control has the ports
below.

| Port | Dir | Width | Function |
|---|---|---|---|
| clk | in | 1 | 1 MHz clock |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | a rising edge while idle requests one conversion |
| offset | in | 10 | signed offset word, counts |
| gain | in | 12 | signed gain word, G = gain / 2^15 (-6.25 to +6.247 %) |
| curvature | in | 1 | adds the curvature term K x^2, K = 1193 / 2^26 |
| bit | in | 1 | modulator bit, sampled on the falling clock edge |
| dem | in | 1 | steps the state lines through a conversion, taken as a start is accepted (a change during a conversion acts at the next one) |
| en | out | 1 | analog power enable |
| rst_int | out | 1 | holds the integrator in reset for 64 cycles |
| run | out | 1 | conversion window of N cycles |
| result | out | 14 | signed result, whole counts (count minus offset with gain zero and curvature low) |
| fraction | out | 4 | sixteenths of a count below result |
| ready | out | 1 | result valid until the next accepted start |
| state | out | 3 | Gray code of the state index while run and the taken dem are high, else 000 |

## 4 Use

The project needs the sign-off command `signoff`, ngspice 45 with d_cosim,
xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, gnuplot (for `make datasheet` only), OpenROAD with
OpenROAD-flow-scripts in FLOW_HOME, and the sky130A PDK in PDK_ROOT. On a fresh machine the two
commands below do all the set-up they need.

    make          # netlists, logic, 128-cycle conversions at tt and 27 C
    make check    # tests of the measurements, then signoff run on each configuration

`make` runs the conversion from reset and the two runs that start 20 mV off
the comparator threshold, then prints the DC ratio, the number of ones and the
temperature they read for the first.
`make layout` draws the bias core and the mirror bank under build/layout from
their Magic scripts, and `make pictures` redraws the layout pictures in doc/.
`make crossings` runs each block's bench at the 50 crossing corners (every
combination of process, supply, temperature and passives, and ten named
crossings) and rewrites doc/crossings.md. It took 33 minutes with JOBS=3 and
is not part of `make check`.
`make long-conversions` runs the channel's 4096-cycle conversion at tt,
ss_cold and ff_hot at -40, 27 and 85 C, at the 5 ns Gear step and at the
20 ns trapezoidal step, one ngspice run a job (JOBS, default 4), and rewrites
doc/long_conversions.md with each count, 4096 times the DC ratio and the
residue-corrected departure. With JOBS=9 on 8 cores a 5 ns run took 94 to
116 minutes and a 20 ns run 49 to 68, 170 minutes in all, and CYCLES=400
gives the departure alone in about 9 minutes a run. It is not part of `make
check`.
`make datasheet` reruns the datasheet's curves (front end at the three
corners, mismatch samples and one device group at a time, noise estimate,
transfer, wake-up and the model bench) into build/datasheet and redraws the
PNG plots in doc/plots with gnuplot (gnuplot-nox). Its transfer and model
steps took 18 minutes on 3 cores when last run. The front-end, mismatch,
group, noise, transfer and wake-up steps took about 35 minutes together when
they were run before the model bench was made faster. It is not part of
`make check`. `make -f rtl/logic.mk model-params`
copies the model parameters at tt from that run into rtl/tb/params, which the
logic testbench reads.
The datasheet's trim step (`make datasheet DATASHEET_STEPS=trim`) runs the
front-end bench with its samples at the three corners and reads every
folder through the logic in each trim mode.
`make check` ends with the verdict of `signoff run`. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

## 5 Repository

| Folder | Contents |
|---|---|
| xschem | leaf cell schematics |
| layout | Magic scripts of the drawn cells |
| netlist | lewt_channel top netlist |
| rtl | lewt_control, its testbenches and the model parameters they read |
| model | real-number model of lewt_channel and its conversion testbench |
| flow | OpenROAD flow configuration for lewt_control |
| benches | ngspice benches, the circuits they share (include) and their measurement scripts (post) |
| signoff | sign-off configuration, locked limits and the pending list |
| tests | tests of the measurement scripts, with their cases and planted faults |
| doc | datasheet with its plots and their scripts, design review log, design notes, crossing table, layout pictures |
