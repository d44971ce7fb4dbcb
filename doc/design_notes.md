# LEWT design notes

Each note records a design failure met while building the channel, its cause
and the fix. Figures are from schematic simulations with `signoff sim` unless a
note says otherwise.

## 1 Bias core

### 1.1 Supply-dependent offset of the symmetric loop amplifier

With a plain NMOS output mirror, the drain voltages of the two mirror halves in
the PTAT loop amplifier differed by several hundred millivolts and moved with
the supply. The resulting systematic offset shifted the ratio between the
1.62 V and 1.98 V sweeps after the 1.8 V trim. Low-voltage cascodes biased from
vnc now hold both mirror drains near 0.2 V, and the trimmed error over supply
fell to 0.62 C at tt.

### 1.2 No output headroom with a five-transistor amplifier

A five-transistor amplifier with a PMOS mirror load cannot drive vbp down to
about 0.35 V at ss, 1.62 V and -40 C, because its output is the drain of an
input device whose gate sits at VBE. The symmetric amplifier with an NMOS
output mirror replaced it.

### 1.3 The VBE loop oscillated

The loop that forces VBE across R2 has its dominant pole at vbv and a second
pole at node e, where R2 (about 1.4 MOhm) meets the amplifier's input
capacitance. With only the gate capacitance on vbv the loop rang. A series
RC on vbv (RZ2 with MOS capacitors) adds a zero near the pole at e. After the
amplifier input was resized (note 1.4) the crossover moved up, so the
capacitance went from four to six MOS capacitors and RZ2 from 48 kOhm to
33 kOhm. The phase margin is now 58 degrees or more at every corner and at
ff, 1.98 V, -40 C.

### 1.4 The VBE amplifier starved its tail at ss and 85 C

At ss, 1.62 V and 85 C, VBE is about 0.52 V. The VBE amplifier's input pair
(nfet_01v8_lvt, W=1, L=16) needed more gate-source voltage than that, so its
tail node sat at 8 mV and the tail carried almost no current. The loop slewed
so slowly that I_VBE appeared 55 us after enable and the wake-up time reached
69 us. The pair is now W=8, L=4, in weak inversion, and the tail node sits at
0.12 V. The tail current was halved at the same time to keep the loop's
crossover below the pole at node e.

### 1.5 Mismatch at -40 C over the limit

The first mismatch run (30 samples at tt) gave a trimmed sigma of 0.87 C at
-40 C against 0.7 C. Runs with the mismatch of one device type at a time (16
samples each) split it as follows.

| Device type | Devices | Sigma at -40 C |
|---|---|---|
| pfet_01v8_lvt | loop amplifier loads | 0.51 C |
| nfet_01v8_lvt | loop amplifier input pairs | 0.50 C |
| nfet_01v8 | amplifier output mirrors, NMOS return | 0.34 C |
| pfet_01v8 | core mirror, bank copies | 0.32 C |
| pnp and res_high_po | Q1, Q8, Q2, R1, R2 | 0.20 C |

The PTAT amplifier's load mirrors were the largest term, because the lvt PMOS
has a threshold mismatch coefficient of 10.9 mV um. Input-referred load offset
falls as 1/L, so each load and each output-mirror device is now two L=20
devices in series. The input pair grew from W=30, L=8 to W=60, L=16. The larger
pair and the slower mirror poles cost phase margin in the PTAT loop, so four
more MOS capacitors were put on vbp. The next 30-sample run gave 0.55 C at
-40 C and 0.37 C at 85 C.

### 1.6 Wake-up slowed by the larger loop capacitance

With the capacitance added in notes 1.3 and 1.5, the VBE amplifier had to slew
vbv down by 1.2 V from its power-down level at VDDA, and the wake-up time at
ss, 1.62 V, -40 C reached 53 us. In power-down every branch on vbv is blocked
by its LV cascode (vcp is pulled to VDDA), so vbv can rest at either rail.
lewt_power now pulls vbv to VSSA instead, and at wake the amplifier only has
to raise it by 0.3 V to 0.6 V. The worst wake-up time, at ss, 1.62 V and
85 C, fell to 38 us.

## 2 Benches

### 2.1 Start-up operating point taken before the loops had settled

ngspice could not find the start-up bench's operating point by Newton
iteration at ss, 1.62 V, -40 C and fell back to a transient operating point,
which by default stops after 10 us. The bias loops need up to 40 us to settle,
so the reference held I_VBE near zero and the bench failed. The deck now sets
the fallback to run for 500 us.

### 2.2 Trapezoidal ringing on source currents

Supply and sense currents in the wake-up and start-up benches rang from
step to step under trapezoidal integration, which made the settling time
depend on the time step. Both decks use Gear integration.

### 2.3 Start-up bench with the integrator reset open

With rst_int low the integrator output has no DC path, and the operating point
failed. The start-up bench holds the reset closed, as the logic does during
wake-up.

## 3 Logic in the channel bench

### 3.1 Time reversal in the Icarus co-simulation

With a 1 ps time precision in the RTL, the Icarus shim of d_cosim reported
time reversal when Icarus ran ahead of ngspice by more than one of its ticks.
The RTL now uses a 1 ns time unit and precision, which the 1 MHz clock
does not miss.

### 3.2 Double clock edges through the digital bridge

An adc_bridge with separate low and high thresholds passes an unknown state
while the clock edge crosses between them, and Icarus saw two edges. Both
thresholds are now half the digital supply.

## 4 Drawn cells

### 4.1 Unit width changes the model bin

The drawn mirrors split each W = 8 um device into two W = 4 um units for the
common-centroid rows. In the kit's models a W = 4 um unit falls in another bin
than W = 8 um, and two units carry 15 % more current than one W = 8 um device
at the same gate voltage. With only the core extracted and the bank still
schematic, frontend_dc at tt gave 6.58 C. The core and the bank use the same
W = 4 um units, so the ratio holds when both are extracted (0.57 C at tt,
`signoff sim signoff/lewt.toml frontend_dc --corner tt`). The two cells are
always simulated together from their extractions, and the mirror bank's own
bench biases its copies from replicas drawn as the same two units.

### 4.2 Steering charge of the bank

The first floorplan of the bank injected -2.27 fC per transition at tt, against
the 2 fC budget. The gate decoders drove about 20 fF of wiring each, and the
gtv/gtd and gvd/gvv tracks ran side by side with 5 fF between each pair. The
decoders were moved beside the switches, the risers were put between the
devices and the tracks reordered. A riser beside a vg stub added 0.7 fF of
coupling (1.25 fC per transition), so it was moved away from vg. At ff_hot the
vg stubs still crossed the switches' unused gate contacts (2.04 fC), so the
switches and decoders now have one gate contact each. The row reads 1.37 fC at
tt, 0.92 fC at ss_cold and 1.90 fC at ff_hot
(`signoff run signoff/lewt_mirror_bank.toml`). With every gate wire removed
the extracted bank still injects 1.3 to 1.9 fC, so the remainder comes from
the switch and decoder sizes.

### 4.3 Wire-load capacitors refused by LVS

The schematics' estimated wire loads (CW_*) are ideal capacitors, which LVS
refuses. They were removed from both drawn cells, whose extraction now carries
the real wiring (2.6 pF in all on the core).

### 4.4 Metal rules of the generated devices

The generator's gate contact on L = 0.15 um devices leaves 0.067 um2 of metal1,
under the 0.083 um2 minimum area, so a metal1 pad is drawn on each. The MIM
capacitor of the core sat 1.0 um from the VDDA track on metal3, under the
1.34 um spacing to unrelated metal3 (capm.11), although the track is its own
bottom-plate net. The capacitor was moved down 1 um. Metal2 stubs end 0.16 um
past a via1 centre, because at 0.19 um the stubs of the W = 0.42 um NMOS came
0.105 um apart.

### 4.5 Operating point of the core bench

The core's own loop bench has no start-up cell. At ff_hot its operating point
fell into the zero-current state (vbp at 1.89 V, 1 nA of supply), and the loop
gain never crossed unity. The deck sets .nodeset on vbp, vbv, vcp, vbn and vcm
near their running values.

### 4.6 Wake-up slower with the extracted core

The extracted core adds 2.6 pF of wiring to its nodes, and the wake-up time at
tt rose from 35.9 us on the schematic to 44.1 us (`.ci/run` on a clean clone),
and to 45.4 us after the change of section 7.1, against the 50 us limit. The circuit was not changed for it. The margin is smaller than on the
schematic and is watched in every run of the wakeup row.

## 5 Transfer error of the modulator

### 5.1 Transition charge from the comparator's decision time

The transfer bench (`signoff sim signoff/lewt.toml transfer`) measures the
charge of each period for a 0, a 1 and each transition, and converts it into
the ratio that the loop converts. With the SR latch following the comparator
directly, the row missed at ff_hot with 0.65 C against 0.5 C (0.40 C at tt,
0.20 C at ss_cold). The steering changed when the comparator resolved, and the
bit rose 3.6 to 4.6 ns later than it fell, so the sum of the two transition
charges was -4.5 fC at -40 C and -7.6 fC at 85 C (I_TEMP + I_VBE times the
delay difference). The comparator's decision time also follows its overdrive,
whose spread in the loop follows the ratio, so a forced bit pattern at one
overdrive could not stand for the loop.

The SR latch now takes set and clear only while a delayed clock clkr is high.
clkr follows the gated clock through a long-L inverter loaded by a 0.2 pF MOS
capacitor, about 75 ns at tt and 27 C (a probe deck of the comparator alone),
well after the comparator has resolved.
Both transitions then happen on the same clkr edge, and the two transition
charges cancel to 0.2 fC.

### 5.2 A slow clkr edge

The first delayed clock came straight from the slow stage, and its edge took
tens of ns. The bench then showed the latch flipping up to 10 ns before clkr,
which was first put down to that slow edge, and two minimum inverters were
added to square up clkr. The early flips remained, and section 5.3 traces them
to the bench's time step. The two inverters were kept, so that the latch sees
one fast edge.

### 5.3 The latch settled in its other state between time steps

After the fix above the bench still read 1.91 C at tt. A probe run showed the
SR latch flipping about 10 ns before clkr in a single 2 ns time step, and with
the maximum step at 1 ns it flipped on clkr every cycle. With a 10 ns maximum
step, Newton's iteration let the held latch settle in its other state. The
transfer bench now runs with a 2 ns maximum step (four minutes a corner). The
old comparator at the same step still misses at ff_hot with 0.66 C, so the
retiming is needed. With both, the row read 0.049 C at tt and 0.061 C at
ff_hot (`signoff sim`, delay stage at L = 20 um). With the final L = 16 um
delay stage (section 6.2), the clean-clone run of `.ci/run` gives 0.044 to
0.062 C over the three corners, worst at ss_cold.

## 6 Crossing corners

### 6.1 Start-up injector left on at ff with high resistance

At ff with high resistance and capacitance, 1.98 V and -40 C (`make
crossings`), the trimmed error reached 11.5 C. The start-up replica's sense node
sat at 0.77 V, below the kick inverter's threshold, so the injector stayed
half on and pulled vbp down. I_TEMP was 8 % high at -40 C and 3 % at -35 C. The
replica is now twice the unit (W = 8 um, L = 8 um), which lifts sense near the
supply in normal operation, and the error there is 0.55 C. The case is kept as
the row crossing_inaccuracy of signoff/lewt_crossing.toml.

### 6.2 Model NaN in the comparator's delay stage

The first delay stage of the retimed comparator used an nfet_01v8 of W = 0.42 um
and L = 20 um. At ss and -40 C the kit's model of that size returned NaN and
every operating point with run high failed (start-up and channel at both ss
crossings). L = 16 um at the same width, which the power cell already uses,
converges. The case is kept as the row crossing_startup of
signoff/lewt_crossing.toml, and ss_cold covers it in signoff/lewt.toml.

## 7 Late layout change

### 7.1 VBE amplifier pair drawn ABBA

The first drawing placed the VBE amplifier's input pair (A2IP and A2IN, W = 8
um, L = 4 um) side by side. Drawn ABBA as W = 4 um units, the mismatch sigma
after trim at -40 C rose from 0.47 C to 0.685 C in the clean-clone run of
`.ci/run`, against the 0.7 C limit. The smaller units fall in another model bin,
which is the likely cause, although it was not isolated. The pair is now W = 16 um in the schematic, drawn ABBA as W = 8 um
units. `signoff sim signoff/lewt.toml frontend_dc --corner tt` gives a sigma
of 0.63 C at -40 C and 0.50 C at 85 C, and `bias_ac` at ff_hot a loop margin of
50.9 deg. Both are met with less margin than the side-by-side pair had. The clean-clone run of `.ci/run` gives the same figures. The
30 samples use the same seeds in every run, but a changed device count
reorders the draws, so part of the change may be sampling.

## 8 Real-number model

### 8.1 The balance kept part of one transition

The model bench (`signoff sim signoff/lewt.toml model`) compares the model's
residue-corrected balance of a 128-cycle conversion with the transistors'. Its
first runs missed by -0.076 count at tt and -0.066 count at ff_hot against
±0.05. v_int is read 5 ns before each clock edge, while the steering still
carries the previous bit until the SR latch moves on clkr (74 ns later at tt).
A window whose last bit differed from its first therefore kept part of one
transition, about 0.08 count (the 0 to 1 charge, -81 fC at tt, over one full
step), and the model's sequence ended on a 0 where the transistors' ended on
a 1. Each end of the window is now moved on to the moment the steering
switches, by the bit delay plus the 5 ns read lead times the current of the
bit then steering, on both sides.

### 8.2 The first period carries a decision

The model first steered the first period of run as a 0, the cleared latch.
At ss_cold the transistors' first period carried a 1, and agreement reached
-2 counts. The comparator's clock is clk gated by run, and run rises a few ns
after a rising edge while clk is still high, so the comparator also decides
on the integrator as it leaves reset. That state sits within a fraction of a
millivolt of the threshold. The model now decides as run rises, and the
outcome is the parameter start_bit, taken from the channel run (0 at tt and
ff_hot, 1 at ss_cold).

### 8.3 Tracking error of the integrator

While a current flows into vg, the integrator amplifier needs an input error
to carry it, and vg sits about +13 mV off vcm for a 0 and -13 mV for a 1 at
tt (26 kOhm times the current). The comparator sees this on out. Without it
the model's decisions differed from the transistors' wherever |v_int| was
below about 16 mV, so the two sequences parted. The model now adds r_track
times the current of the period just ended, fitted from vg - vcm against
out - vcm and the steering bit at the decision edges of the channel run.

With the three changes the model bench at every corner gives agreement 0
counts and a balance difference of +0.006, +0.003 and -0.002 count at tt,
ss_cold and ff_hot (`make datasheet DATASHEET_STEPS=model`, runs in
build/datasheet/model_C).

### 8.4 Transition charges and the time step of the channel run

The charges that each kind of period delivers inside the loop were taken
from the 128-cycle channel run at tt and 27 C. With the channel deck's own
20 ns maximum step the two transition charges were -74.6 and +72.0 fC, a pair
sum of -2.6 fC, and the balance moved by 0.12 count. At a 2 ns step they are
-80.7 and +80.6 fC, against -81.8 and +81.6 fC from the transfer bench's
forced patterns, so the transfer bench stands for the loop. The model bench
runs the same conversion at 2 ns in its own deck, model_channel.sp (10.2). The
channel bench then kept its 20 ns step for its ±2-count rows; it runs at the
5 ns Gear step now (12.3.1).

Sections 8.5 to 8.10 take every figure from
`signoff sim signoff/lewt.toml model --corner C --at temp=27 --out
build/runs/model_C` (run D8 of the datasheet, C = tt, ss_cold, ff_hot), or from the same command run in a copy of the project with a
planted fault applied, as each note says. The model bench's figures do not
depend on the corner temperature, because its channel run is always at 27 C
and its sweeps cover -40 to 85 C.

### 8.5 A free-running model parts from the transistors on one decision

The first comparison of trajectories ran the model free from the channel
run's start, as model_agreement does. At tt the sound model differed from
the transistors by 296.6 mV (edge 93) and in 32 bits. At edge 35 the
transistors' out - vcm was +0.37 mV and they decided 1, while the model,
0.25 mV lower in out - vg, decided 0. The two sequences then ran a full step
apart for 16 periods, rejoined, and parted again at edge 80 (out - vcm
+3.40 mV). The model with q01 = q10 = 0 differed by 324.4 mV and in 19 bits,
fewer than the sound model, so neither figure could tell the two apart.

The fix is a second 128-cycle model run whose SR latch is forced to the
transistors' bits (lewt_model_tb, +follow), so that both integrate the same
sequence. The model still takes its own decisions, and the testbench
prints them beside its state. Over edges 2 to 128 the sound model then
stays within 0.93 mV of the transistors at tt, and the model without
transition charges reaches 29.19 mV.

### 8.6 Trajectory and decision rows

model_trajectory holds the largest difference of out - vg over edges 2 to
128 of the followed run to 3.0 mV. model_decisions counts the decisions at
edges 1 to 127 where the model decides otherwise than the transistors while
their out - vcm lies outside the unresolved band, widened by the two
states' difference at that edge, and must count none.

The bound comes from what the transistor run resolves. Its decisions leave
the comparator's threshold unresolved over a band of out - vcm, from the
lowest 0 decision to the highest 1 decision (or across the gap between
them), taken out to the model's threshold of zero. A model state within
that band of the transistors' decides every bit that the run decides
clearly. The narrowest band of the three corners is 3.40 mV (tt), and the
limit is set under it. One missing transition charge is 26.7 mV at tt,
28.9 mV at ss_cold and 27.6 mV at ff_hot (q01 over C_int at 27 C).

The figures of the sound model are listed below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trajectory_mv | 0.928 (edge 109) | 0.487 (edge 63) | 0.574 (edge 50) |
| decisions_differing | 0 | 0 | 0 |
| differing decisions inside the band | 2 | 0 | 1 |
| unresolved band, mV | 0 to +3.40 | -0.49 to +3.19 | -3.41 to 0 |
| 1 decisions up to, 0 decisions down to, mV | +3.40, +0.85 | -0.49, +3.19 | -0.39, -3.41 |
| model_agreement, count | 0 | 0 | 0 |
| model_balance, count | +0.0029 | +0.0002 | +0.0012 |

At tt and ff_hot the 1 and 0 decisions overlap, which points to a
threshold that follows the previous bit by about 3 mV. The model has one
threshold, and cmp_offset stays at its default of zero at every corner.

### 8.7 Planted fault: transition charges dropped

tests/faults/transition_charges_dropped.patch writes q01 and q10 as zero in
every parameter file (model::transfer_charges). In a copy of the project
with the patch applied, the model bench gave the figures below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trajectory_mv (limit 3.0) | 29.186 | see section 8.9 | 31.453 |
| decisions_differing | 0 | | 0 |
| model_agreement, count | -1 | | -1 |
| model_balance, count | -0.0115 | | -0.0130 |
| model_inaccuracy, C | 0.446 | | 0.761 |

Only model_trajectory fails. The decisions row widens its band by the
state difference, so it leaves a wrong state to the trajectory row.

### 8.8 start_bit and the exact trim

start_bit is the comparator's decision on the reset state as run rises,
within a fraction of a millivolt of the threshold, so a second channel run
at -40 or 85 C would give one more sample of a near coin toss at about
200 s of simulation. The bench instead runs every 4096-cycle conversion
with both outcomes, at the trim point as well, and keeps the worst error.
That costs 79 more Icarus runs, about 5 s. No figure moved: the trim count
at 27 C and 1.8 V was the same with either start (2093 at tt and ff_hot,
2092 at ss_cold), and inaccuracy_4096_c stayed 0.6034, 0.4918 and 0.6034 C
at tt, ss_cold and ff_hot. The 128-cycle comparison still starts from the
channel run's own outcome, like its reset state.

The bench now also prints the figure after an exact trim (the unrounded
offset of the 27 C count) and the DC figure of its own sweeps under both
trims.

| Figure, C | tt | ss_cold | ff_hot |
|---|---|---|---|
| inaccuracy_4096_c, trim word | 0.6034 | 0.4918 | 0.6034 |
| inaccuracy_4096_exact_trim_c | 0.6704 | 0.5588 | 0.6704 |
| dc_inaccuracy_c, trim word | 0.5791 | 0.5667 | 0.7663 |
| dc_inaccuracy_exact_trim_c | 0.6506 | 0.5211 | 0.7713 |

At ff_hot the model sits 0.16 C under the DC figure. The count of a
4096-cycle conversion lies about 0 to 1.3 counts above 4096 times the DC
ratio, depending on the charge left on C_int. At ff_hot the trim count
(2093) lies 0.39 count above, and the count at -40 C and 1.62 V (1663) 1.04
counts above, which lifts the worst error from -0.77 to -0.67 C. Rounding
the trim offset of 2.43 counts to the word 2 gives a further 0.07 C. At tt
the model sits above the DC figure by 0.02 C under either trim.

### 8.9 Latch fault

tests/faults/latch_clear_ungated.patch was applied to a copy of the
project and the model bench run at tt. The transition charges of its
transfer runs are listed below, against the sound circuit at tt.

| Temperature | q01, fC | q10, fC | pair sum, fC | sound pair sum, fC |
|---|---|---|---|---|
| -40 C | -67.960 | +24.645 | -43.315 | -0.307 |
| 27 C | -81.747 | +30.635 | -51.113 | -0.192 |
| 85 C | -92.288 | +36.872 | -55.416 | -0.110 |

In the channel run at 27 C the same charges were -80.673 and +27.936 fC,
with a spread of 8.091 fC within a kind (0.391 fC in the sound circuit),
because each 1 to 0 change follows the comparator's decision time. The
figures were model_inaccuracy 3.3915 C (limit 3.0 C, 3.39 C in the earlier
record), model_inaccuracy_4096 3.3915 C (worst at 10 C and 1.8 V), exact
trim 3.4585 C, model_agreement 0, model_balance -0.0002 count and
model_trajectory 26.586 mV. The trajectory row fails as well, because the
transfer runs' 1 to 0 charge is 2.7 fC above the loop's, and the followed
state drifts by about 0.2 mV a period to 26.6 mV at edge 128. The balance
row does not see it. The ss_cold value of model_inaccuracy (4.53 C in the
earlier record) was not run again here.

### 8.10 CI time

The followed 128-cycle run and the second start of each 4096-cycle
conversion add about 5 s of Icarus to each model bench run, about 60 s of
one core over the 12 model bench runs of a CI run (six in the
specification pass, three each for the two model faults). The new fault
adds three model bench runs, each about 520 s of ngspice on one core (44 s
of sweeps, three transfer runs of about 95 s and a channel run of about
200 s, at most four at a time), so about 26 core-minutes and one model
bench's wall time of about 3.5 minutes where the fault pass has the cores.

## 9 Mismatch against its budget

`make datasheet` also ran the front end with one device group's mismatch at a
time (datasheet, section 6.1). At -40 C the core mirror gave 0.35 C sigma and
the loop amplifiers 0.37 C, against 0.13 C and 0.29 C in the architecture's
error budget, while the total of 0.63 C met the 0.7 C limit. The pnp pair,
the bank copies, the NMOS return and the resistors stayed within their
allocations. No change was made. A larger core mirror and larger amplifier
loads would be the next step if margin is needed.

After the wake-up fix of section 11 the same seeds draw different samples,
and the split was run again on 2026-12-23 (`make datasheet
DATASHEET_STEPS="model mismatch groups"`, runs D2, D3 and D7): the loop
amplifiers give 0.53 C, the core mirror 0.29 C and the pnp pair 0.24 C
(allocation 0.22 C) of a total of 0.650 C at tt. With ss_cold at 0.689 C
(CI) the margin is now 1.6 % of the limit, and the amplifiers' input pairs
are the first place to spend area if the samples move again.

## 10 Benches

### 10.1 A d_cosim path in upper case

The first clean-clone run of `.ci/run` hung in the model bench. Its channel
deck gave d_cosim the logic's simulation file by its full path, and ngspice
lowercases that argument, so Icarus found no file under the clone's mixed-case
temporary folder and the co-simulation waited on it without ending. The model
bench now copies the file into its run folder under a lowercase name and
passes it by a relative path, as signoff does for its own decks, and stops
with an error when the file is missing.

### 10.2 CI time of the model bench

The clean-clone `.ci/run` took 45 to 48 minutes on 8 cores, against the 30
aimed at. signoff runs the model bench six times in the specification pass
(each corner at 27 C for model_agreement and model_balance and at its own
temperature for the 4096-cycle rows) and three more times for the comparator
fault, where it has two cores, so two of those runs follow each other. One
run took about 12 minutes: 40 s of front-end sweeps, 270 s of transfer runs
and 410 s of the channel conversion, one after another.

Three causes, and what was done:

- The channel and transfer decks carry a copy of the bias core, bank and
  power cells for the DC ratio, and the copy cost about as much simulation
  time as the channel's blocks. The model bench needs no copy, because it has its own
  frontend_dc sweeps. The two circuits moved into benches/include, and the
  bench now runs model_channel.sp and model_transfer.sp, which leave the copy
  out; model_transfer takes its balance current and its I_TEMP and I_VBE from
  the bench's sweep at the transfer temperature. At 27 C that sweep value is
  interpolated between 25 and 30 C, 0.008 fC a period away from the copy's.
- The runs went one after another, and still do: signoff counts a command
  bench as one core (section 10.4).
- The conversion ran with the trapezoidal rule at 2 ns (8.4). Gear
  integration at 5 ns gave the same bits, t_bit within 0.4 ns, transition
  charges within 0.3 fC and a transistor balance within 0.004 count at all
  three corners, in 60 % of the time; Gear at 10 ns spread the transition
  charges by 8 fC at ff_hot and was not taken.

A run took about 3 minutes at each corner with its ngspice runs side by side
(run D7 of the datasheet, where the channel conversion took 155 to 171 s),
and takes about 5.5 minutes with them one after another (section 10.4).
model_agreement stayed 0 counts at every corner, and model_balance went from
+0.006, +0.003 and -0.002 to +0.003, +0.000 and +0.001 count at tt, ss_cold
and ff_hot. Five clean-clone runs of `.ci/run` then took 24, 27, 29, 29 and
21 minutes, with the same figures; the fifth spent 15.4 minutes in the
specification pass of signoff/lewt.toml and 4.9 in its planted faults. The
same runs took longer in the later passes (the channel run at tt 157 to
210 s), and the third had other simulations beside it. The end of the
specification pass is the three transfer runs, which signoff starts last, after the model
bench's runs. Listing the benches longest first in lewt.toml did not change
that order, and was undone. The transfer deck by Gear integration at 5 ns
took 283 to 299 s for its three temperatures with other runs beside it,
against 200 to 334 s for the 2 ns runs in CI, so it was not taken.

Moving the transfer circuit into its include put the front-end copy after the
other elements in transfer.sp and split its .save line. Nothing else changed,
yet the transfer departures moved by up to 0.015 C (-0.061 to -0.046 C at
ss_cold and 85 C, run D5 of the datasheet), which is the size of that bench's
numerical noise against its 0.5 C row.

The front-end sweeps were tried with temperature as the outer loop, one DC
sweep of supply and bit per temperature, and were no faster, so frontend_dc.sp
was kept. Under the kit's HSPICE-compatible set-up of ngspice
(ngbehavior=hsa, which signoff sets in its ngspice start-up file) every DC
point here needs gmin stepping, and a sweep takes four times as long as
without it.

### 10.3 Mismatch samples at three corners

The locked mismatch rows now draw their 30 samples at tt, ss_cold and ff_hot,
60 more runs of frontend_dc in every CI run. A full run sweeps three supplies
and both steering states over 26 temperatures, 156 DC points that each restart
by gmin stepping, and takes 42 s at tt (`signoff sim signoff/lewt.toml
frontend_dc --corner tt --samples 0`), so the 60 runs would have added about
42 minutes of one core. A sample is judged only by its error at -40 and 85 C
after the trim at 27 C and 1.8 V, and by its untrimmed error at 27 C. The
deck therefore reads the kit's mismatch switch (MC_MM_SWITCH, 1 only in its
mismatch sections) and, in a sample, sweeps 1.8 V at -40 and 85 C and at 25 and
30 C, between which the trim reads 27 C, eight DC points in all. The figures
are those of the full sweep: three ss_cold samples gave the same values to the
fourth decimal both ways, and 31 runs at ss_cold (nominal and 30 samples) took
62 s on two cores. The nominal run keeps the full sweep for the inaccuracy
rows. The datasheet's mismatch curves still need every temperature, so
`make datasheet` reruns each sample's deck with the sample branch switched off
at 1.8 V.

With the same 30 seeds, the trimmed sigma at -40 C is 0.626 C at tt, 0.676 C
at ss_cold and 0.593 C at ff_hot, and at 85 C 0.505, 0.513 and 0.475 C
(`signoff sim signoff/lewt.toml frontend_dc --corner C`, each corner alone).
The worst, 0.676 C at ss_cold, met 0.7 C with a margin of 3.5 percent. These
figures are from before the wake-up fix of section 11; the table of section
11.4 gives them after it.

### 10.4 The model bench's runs and the cores

signoff runs as many benches side by side as it counts cores, and counts a
command bench as one core. The model bench ran its channel conversion beside
its front-end sweeps and then its three transfer runs side by side, so up to
four ngspice runs stood on the one core counted for it, and up to 24 while
the six model bench runs of the specification pass overlapped. Where the
machine's cores are fewer or slower than signoff counts, the benches beside
them slowed towards their time-outs. With signoff counting 8 cores on 4 of
this machine's (`taskset -c 0-3 signoff run signoff/lewt.toml --only spec
-j 8`), 22 ngspice runs stood on the 4 cores, and the channel run started
20 mV below the threshold took 912 s against the bench's 20-minute time-out;
it takes 268 s with a core of its own.

The model bench now runs its five ngspice decks one after another: the
front-end sweeps, the transfer runs at -40, 27 and 85 C, then the channel
conversion. A run at tt with one core of its own took 5.5 minutes
(`taskset -c 2 signoff sim signoff/lewt.toml model --corner tt --at
temp=27`: sweeps 31 s, transfer runs 45 to 51 s, channel conversion 134 s,
the rest Icarus and the bench's arithmetic), against about 3 minutes with its runs side by side. Its
figures are the same: the specification pass on 4 cores (`taskset -c 0-3`
and `-c 4-7`, signoff counting 4) wrote the same table and the same
values.csv with the old and the new bench, and took 1686 s with the old and
1579 s with the new, because no run then waits for a share of a core.

The time-outs of the channel, transfer and flow benches were 20, 10 and 20
minutes, about twice the transfer run's and four times the others' length
alone on one core here. With signoff counting 8 cores on 2 (`taskset -c 0,1`
and `-c 2,3`, `-j 8`), the nine channel runs that start together took 1253
to 1356 s each with the new bench, over 20 minutes, and with the old bench
and time-outs the same runs ended at 20 minutes with no outputs (that pass
was stopped there). In the new bench's pass the flow took 1275 s and the
transfer runs up to 576 s, over and near their old 20 and 10 minutes. The
time-outs are now 30 minutes, at least five times each run alone, and the
model bench keeps its 45 (its runs took 1342 to 1444 s there). That pass
ended OPEN in 3422 s, with only the two pending trim rows failing, at their
figures of CI.

On all 8 cores a clean-clone `.ci/run` of the change took 28.5 minutes
(1711 s), against 31.4 and 33.3 minutes for the last two runs before it. Its
specification pass took 932 s and its four planted faults 704 s, against
478 and 552 s for the faults of those two runs, because each model fault's
three model bench runs now take one core each for about 5.5 minutes, where
they took about 3 minutes on up to four.

## 11 Wake-up at the high supply

### 11.1 Failure

From the enable edge at -40 C and 1.98 V with high-resistance,
high-capacitance passives, the ratio took 57.35 us to settle at fs and
56.2 us at ss, against the 50 us limit. Over the 40 combinations of process,
supply, temperature and passives, 5 missed the limit and 10 exceeded the
45 us target, all of them at 1.98 V with high passives. Of the 10 named
crossings, 3 exceeded the target and ss_m40_198 also missed the limit. Every figure came from
`signoff sim signoff/crossings/lewt_crossings.toml wakeup --corner C` on the
extracted core and bank. The worst entries are listed below.

| Corner | Process | VDDA (V) | Temperature (C) | Passives | Wake-up (us) |
|---|---|---|---|---|---|
| fs_m40_198_high | fs | 1.98 | -40 | high | 57.35 |
| ss_m40_198_high | ss | 1.98 | -40 | high | 56.2 |
| ss_p85_198_high | ss | 1.98 | 85 | high | 55.75 |
| fs_p85_198_high | fs | 1.98 | 85 | high | 52.45 |
| tt_m40_198_high | tt | 1.98 | -40 | high | 52.4 |
| ss_m40_198 | ss | 1.98 | -40 | typical | 50.15 |
| tt_p85_198_high | tt | 1.98 | 85 | high | 49.6 |
| ff_m40_198_high | ff | 1.98 | -40 | high | 49.1 |
| fs_27 | fs | 1.8 | 27 | typical | 48.45 |
| sf_m40_198_high | sf | 1.98 | -40 | high | 48.25 |
| sf_p85_198_high | sf | 1.98 | 85 | high | 46.7 |
| ff_p85_198_high | ff | 1.98 | 85 | high | 46.35 |
| ff_rc_high | ff | 1.98 | 85 | high | 46.35 |

At the CI corners the row read 45.4 us at tt, 41.35 us at ss_cold and
35.65 us at ff_hot (`signoff sim signoff/lewt.toml wakeup --corner C`).

### 11.2 Cause

A copy of the fs_m40_198_high deck, run outside the project with vbp, vbv,
vcp, vbn, vcm, the compensation node vbvz, the amplifier nodes and the
start-up nodes saved, shows that vbv settles last. The PTAT loop brings vbp
within 10 mV of its final 0.770 V 15 us after the edge, and vcp and vbn
follow within 16 us. vbv starts from VSSA, where power-down holds it, and
reaches its final 0.739 V only 56 us after the edge.

With vbv at VSSA, M4 and the bank's MV are fully on as soon as vcp comes
down. I_VBE rises to about 2.8 uA against 0.52 uA in operation, node e goes
to 1.94 V, and the return current pulls vcm down to about 0.11 V against
0.64 V. The VBE amplifier is then driven to its limit and raises vbv at only
about 15 mV/us, because its small tail current has to charge the six MOS
capacitors behind RZ2 as well as the gates on vbv. I_VBE and vcm recover only
as vbv arrives, and the ratio settles with them.

The final vbv is VDDA less the source-gate voltage of M4, about 0.74 V at
1.98 V and 0.38 V at 1.62 V (fs, -40 C, high passives). At the high supply
the amplifier has twice as far to slew at the same rate, so the wake-up time
grows with VDDA. Every combination over the target also has high passives.

### 11.3 Attempts

#### 11.3.1 vbv joined to vbp while off and while the injector runs

vbv was pulled up to VDDA in power-down, as vbp is, and a transmission gate
(L = 1 um, W = 0.42 um) joined it to vbp while en was low or the start-up
injector was on. At wake vbv then fell with vbp. The worst wake-up over the
50 crossing corners was 42.45 us (ss_p85_162_high), 27.45 us at
fs_m40_198_high. The injector now had to pull about twice the capacitance
down from VDDA, and at 1.62 V it took 23 us before it let go. This met the
45 us target with only 2.5 us to spare and was not kept.

#### 11.3.2 vbv joined to vbp by charge sharing at wake

vbv stays at VSSA in power-down, and the transmission gate is driven by the
injector's own kick line only. At the enable edge vbv (at VSSA) and vbp (at
VDDA) share their charge through the gate, and both lines reach their
operating range within about 1 us, 0.75 V and 0.68 V at fs_m40_198_high
against final values of 0.77 V and 0.74 V. The injector and the two
loops only trim the rest. The gate opens when the replica current turns the
kick off, and in operation it is held off with both gate drives at the
rails, so its leakage moves the trimmed error by at most 0.0005 C at the CI
corners. The worst wake-up over the 50 crossing corners is 22.8 us
(fs_m40_162_high), 15.95 us at fs_m40_198_high. This fix was kept.

### 11.4 Fix

lewt_power has a minimum inverter for the kick line and the transmission
gate MNTIE and MPTIE between vbp and vbv. No drawn cell changed. The rows
whose benches hold lewt_power are listed below at the CI corners, from
`signoff sim signoff/lewt.toml BENCH --corner C` (frontend_dc with
`--samples 0`, the channel at tt with `--at temp=27`).

| Row | Corner | Limit | Before | After |
|---|---|---|---|---|
| wakeup | tt | 50 us | 45.4 us | 10.4 us |
| wakeup | ss_cold | 50 us | 41.35 us | 21.35 us |
| wakeup | ff_hot | 50 us | 35.65 us | 12.3 us |
| startup | tt | 1 % | 0.0016 % | 0.0018 % |
| startup | ss_cold | 1 % | 0.0028 % | 0.0034 % |
| startup | ff_hot | 1 % | 0.0006 % | 0.0006 % |
| powerdown_current | tt | 0.5 uA | 0.0106024 uA | 0.0106133 uA |
| powerdown_current | ss_cold | 0.5 uA | 0.00217252 uA | 0.00218021 uA |
| powerdown_current | ff_hot | 0.5 uA | 0.0753314 uA | 0.0753571 uA |
| inaccuracy | tt | 3 C | 0.5791 C | 0.5794 C |
| inaccuracy | ss_cold | 3 C | 0.5667 C | 0.5672 C |
| inaccuracy | ff_hot | 3 C | 0.7663 C | 0.7665 C |
| inaccuracy_0_70 | tt | 1.5 C | 0.1786 C | 0.1787 C |
| inaccuracy_0_70 | ss_cold | 1.5 C | 0.3565 C | 0.3567 C |
| inaccuracy_0_70 | ff_hot | 1.5 C | 0.1993 C | 0.1994 C |
| bias_loop_pm | tt | 45 deg | 51.06 deg | 51.06 deg |
| bias_loop_pm | ss_cold | 45 deg | 52.86 deg | 52.86 deg |
| bias_loop_pm | ff_hot | 45 deg | 50.86 deg | 50.85 deg |
| integrator_pm | tt | 55 deg | 73.22 deg | 73.22 deg |
| integrator_pm | ss_cold | 55 deg | 77.21 deg | 77.21 deg |
| integrator_pm | ff_hot | 55 deg | 69.33 deg | 69.33 deg |
| conversion_128 | tt | ±2 | -0.376 | 0.624 |
| start_offset | tt | ±2 | 0.624 | 0.624 |
| active_current | tt | 25 uA | 15.7789 uA | 15.7858 uA |
| mismatch_m40 | tt | 0.7 C | 0.626 C | 0.650 C |
| mismatch_m40 | ss_cold | 0.7 C | 0.676 C | 0.689 C |
| mismatch_m40 | ff_hot | 0.7 C | 0.593 C | 0.573 C |
| mismatch_p85 | tt | 0.7 C | 0.505 C | 0.390 C |
| mismatch_p85 | ss_cold | 0.7 C | 0.513 C | 0.419 C |
| mismatch_p85 | ff_hot | 0.7 C | 0.475 C | 0.395 C |
| untrimmed_sigma | tt | none | 3.14 C | 2.39 C |

The mismatch figures after the fix are from the clean-clone CI run of
2026-12-23 (`bash .ci/run`, 29 minutes), the others from the runs above. The
channel's DC ratio is unchanged (I_TEMP 503.75 nA and I_VBE 482.54 nA
before and after).

The mismatch sigmas moved although no matched device changed. lewt_power is
the first instance of the frontend_dc deck, so its two added transistors
take the first draws of each fixed seed and every device after them draws a
different value: the 30 seeds are 30 other samples, and a sigma from 30
samples carries about 13 % of its own error. The draws were not compared
device by device. The worst, 0.689 C at ss_cold and -40 C, meets 0.7 C with
a margin of 1.6 percent, against 3.5 percent before. Its ones count moved by one, which is the quantization of
a 128-cycle conversion: over the three starts (on the threshold and 20 mV to
either side) the count error took the values -0.376 and 0.624 both before and
after, on different starts.

The three slowest crossings before the fix (fs_m40_198_high,
ss_m40_198_high and ss_p85_198_high) are corners of
signoff/lewt_crossing.toml, whose crossing_wakeup row holds the wake-up to
45 us at all six of its corners.

### 11.5 Model rows after the fix

Run D8 of the datasheet was run again after the fix (`signoff sim
signoff/lewt.toml model --corner C --at temp=27 --samples 0 -j 1 --out
build/runs/model_C`), and gave the figures of the CI run below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trajectory_mv | 1.481 (edge 111) | 0.470 (edge 48) | 1.210 (edge 126) |
| decisions_differing | 0 | 0 | 0 |
| differing decisions inside the band | 2 | 0 | 1 |
| unresolved band, mV | -0.06 to +0.67 | -0.49 to +3.18 | -3.41 to 0 |
| model_agreement, count | 0 | 0 | 0 |
| model_balance, count | +0.0046 | +0.0003 | -0.0018 |
| inaccuracy_4096_c, trim word | 0.6034 | 0.5277 | 0.6034 |

The channel run's start and the decisions that fall near the threshold
moved with the wake-up. At tt the trajectory difference grew from 0.93 to
1.48 mV, and the transistors' decisions leave only -0.06 to +0.67 mV of
out - vcm unresolved, against 0 to +3.40 mV before. The limit of 3.0 mV was
set under the narrowest band of the first runs (8.6), and at tt it now lies
above the band, so a model state within the limit of the transistors' could
decide a bit otherwise that the run decides clearly. model_decisions, which
widens the band by the difference of the two states at each edge, counts no
such decision at any corner, so the decisions are held by that row and
model_trajectory holds the charge of each period, at a ninth of one missing
transition charge (26.7 mV at tt). The limit was not changed. The planted
fault gave 28.72 to 31.41 mV in the CI run.

At ss_cold the 4096-cycle figure moved from 0.49 to 0.53 C, its worst point
now at 80 C and 1.62 V.

## 12 Long conversions and the time step of the channel deck

### 12.1 Result

The 4096-cycle channel conversion follows the DC ratio within 1.6 counts at
every corner and temperature once it is simulated at a 5 ns Gear step, and
its residue-corrected departure lies between -0.13 and +1.27 counts. The
larger excess of design review case R24 (up to +17.8 counts) came from the
channel deck's 20 ns trapezoidal step, which moves the two transition
charges of the modulator apart by about 3 fC a pair at tt and 27 C. The
circuit needs no change. The channel deck now runs at the 5 ns Gear step of
model_channel.sp, and a project row (departure) holds the converted ratio to
the DC ratio on that step.

The full conversions below were made by `JOBS=9 CYCLES=4096 make
long-conversions` on 2026-12-23 (18 conversions and 9 DC ratios, all with
exit status 0; doc/long_conversions.md is its table). They run `signoff sim`
on signoff/long/lewt_long.toml with the extracted bias core and mirror bank
and the schematics of lewt_power, lewt_integrator and lewt_comparator, after
the wake-up fix of section 11. The count is the logic's result, the excess
is the count less 4096 times the DC ratio of the front-end copy
(long_ratio.sp), and the departure is the residue-corrected figure of
section 12.2.

| Corner | Temp (C) | 4096 x DC ratio | 20 ns trap.: count, excess | R24 excess, channel deck | 5 ns Gear: count, excess | 5 ns departure |
|---|---|---|---|---|---|---|
| tt      | -40 | 1662.9 | 1669, +6.1  | +6.1  | 1664, +1.1 | +1.27 |
| tt      | 27  | 2092.0 | 2097, +5.0  | +5.0  | 2093, +1.0 | +0.59 |
| tt      | 85  | 2458.4 | 2458, -0.4  | -0.4  | 2458, -0.4 | +0.06 |
| ss_cold | -40 | 1662.2 | 1680, +17.8 | +17.8 | 1663, +0.8 | +1.08 |
| ss_cold | 27  | 2090.9 | 2108, +17.1 | +17.1 | 2091, +0.1 | +0.34 |
| ss_cold | 85  | 2456.9 | 2458, +1.1  | +0.1  | 2457, +0.1 | -0.13 |
| ff_hot  | -40 | 1663.4 | 1664, +0.6  | +0.6  | 1665, +1.6 | +1.16 |
| ff_hot  | 27  | 2092.9 | 2102, +9.1  | +9.1  | 2094, +1.1 | +0.67 |
| ff_hot  | 85  | 2459.6 | 2467, +7.4  | +7.4  | 2460, +0.4 | +0.26 |

The long deck at 20 ns repeats the channel deck's counts of R24 at eight of
the nine points and differs by one count at ss_cold and 85 C, so it stands
for the channel deck. At 20 ns the departure reaches +17.90 counts; at 5 ns
it stays under 1.3 counts. At tt and 85 C both steps count 2458; why the
20 ns error vanishes at that one point was not looked into.

With 9 runs on the 8 cores, and for their first 50 minutes the datasheet's
model, mismatch and transfer runs beside them, a 5 ns conversion took 94 to
116 minutes and a 20 ns conversion 49 to 68 minutes; the whole target took
170 minutes.

### 12.2 Residue-corrected departure

The departure is the ones of periods 2 onwards less the periods times the
DC ratio, less the charge left on C_int, divided by the periods and scaled
to 4096 cycles. The charge is read as C_int (out - vg) 5 ns before the rising
edges that bound the window, and the window ends on the bit that it started
after, with v_int nearest its start among the last 32 edges, so that the
residue stays small and the corner spread of C_int (taken as the drawn
3.1 pF, within about 13 % at the cap corners) moves the result by less than
0.01 count. Over 400 periods this resolves about 0.02 count per 4096, or
5e-6 in the ratio.

Before the full runs of section 12.1, each point was first taken from runs
of 400 periods (`JOBS=1 CORNERS=C TEMPS=T STEPS=S CYCLES=400
signoff/long/run.sh`), in a worktree of this work that may not have held the
wake-up fix of section 11; which one it held is not recorded. Their 5 ns
departures lie within 0 to 0.29 count of the full runs'. The full runs
replace them in every table here, and section 12.5 compares the transfer
bench with the full runs.

At tt and 27 C the departure is even over the conversion at both steps. At
5 ns each block of about 128 periods of an earlier full run (`signoff sim
signoff/long/lewt_long.toml long_conversion --corner tt --at temp=27 --at
long_gear=1 --at long_step=5e-9 --samples 0 -j 1`) gave +0.013 to +0.019
count (+0.60 per 4096), and each such block of the 400-period run at 20 ns
gave +0.141 to +0.167 count.

### 12.3 Notes

#### 12.3.1 The 20 ns step moved the transition charges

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
charges agree with section 8.4 (-74.6 and +72.0 fC at
20 ns) and with its cause in section 5.3, the SR latch settling in its other
state within a long time step before clkr. The excess was therefore the
bench's, and it grows evenly with the length of the run, so the 128-cycle
rows carried about 0.14 count of it at tt and 0.5 count at ss_cold.

Fix: the channel deck runs by Gear integration at a 5 ns maximum step, as
model_channel.sp does. The count error at tt and 27 C moved from -0.376 to
+0.624 (one more one in 128).

#### 12.3.2 Cost of the finer step in the channel deck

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
departure row (section 12.4) first ran its own copy of the channel deck and
now reads the channel bench's run, which takes back its 13.5 minutes.

#### 12.3.3 A bit log for runs that cannot finish

ngspice in batch mode writes its vectors only when the transient ends, and a
`stop when` followed by `resume` in a .control block did not go on past the
first stop, so a long run that is stopped leaves nothing. The 4096-cycle
logic build carries a second root module, benches/long_monitor.sv, which logs
each sample that lewt_control takes, with its running count of ones, and
flushes each line. Icarus runs both modules under d_cosim, and the table
reads a stopped run's last line.

#### 12.3.4 An empty step list ran the whole matrix

signoff/long/run.sh first read STEPS with `${STEPS:-...}`, so STEPS="" for
the DC ratios alone ran the full 18-run matrix. It reads `${STEPS-...}` now.

### 12.4 Departure row

The project row departure bounds the converted ratio less the DC ratio, from
the residue-corrected balance of one 128-cycle conversion at a 5 ns Gear step,
at each corner at its own temperature. Its figure is in C at 644.6 C per unit of ratio, within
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

The row first had a deck of its own, benches/departure.sp, which was the
channel deck with out and vg saved, and added three runs, about 13.5
single-core minutes per CI run. The channel deck now writes out and vg beside
the bits, and its post (benches/post/channel.tcl) prints the departure from
benches/post/departure.tcl after the count error, so the row reads the
channel bench's run at the corner's own temperature, the run that the
function_corners row reads. `signoff sim signoff/lewt.toml channel --corner
ff_hot --at temp=85 --samples 0 -j 1 --out build/runs/channel_ff_hot` then
gave -0.0341 C at ff_hot and 85 C (balance -0.0065 count, 123 periods),
against -0.0364 C from the separate deck, a difference within the
figure's 0.03 C resolution. The same run started 20 mV below the threshold
gave -0.1877 C (residue +0.374 count); that run is not one of the row's.

### 12.5 Model and transfer bench against the long conversion

The model bench was run at each corner on the present circuit, after the
wake-up fix (`make datasheet DATASHEET_STEPS="model mismatch groups"`, run D7
of the datasheet, on 2026-12-23), and its 4096-cycle model was run on the
parameter files that it wrote at the corner's own supply (`vvp -n
model_4096.vvp +lewt_params=params_V_T.txt` in the run folder), with the
channel run's start_bit and with the other. The front-end currents of those
files give the DC ratios of the long runs' front-end copies within 3e-6 at
all nine points. The transfer bench was run at the same time (`make
datasheet DATASHEET_STEPS=transfer`, run D5). The table compares both with
the full 5 ns transistor conversions of section 12.1 (make long-conversions
of 2026-12-23, doc/long_conversions.md).

| Corner | Temp (C) | Transistor count | Model count (other start_bit) | Model less transistors | Transistor departure | Transfer bench, 4096 delta_mu | Transfer less departure |
|---|---|---|---|---|---|---|---|
| tt      | -40 | 1664 | 1664        | 0  | +1.27 | +0.93 | -0.34 |
| tt      | 27  | 2093 | 2093        | 0  | +0.59 | +0.82 | +0.23 |
| tt      | 85  | 2458 | 2459        | +1 | +0.06 | +0.56 | +0.50 |
| ss_cold | -40 | 1663 | 1663        | 0  | +1.08 | +0.75 | -0.33 |
| ss_cold | 27  | 2091 | 2091        | 0  | +0.34 | +0.37 | +0.03 |
| ss_cold | 85  | 2457 | 2457        | 0  | -0.13 | +0.08 | +0.21 |
| ff_hot  | -40 | 1665 | 1664        | -1 | +1.16 | +0.85 | -0.31 |
| ff_hot  | 27  | 2094 | 2093 (2094) | -1 | +0.67 | +0.71 | +0.04 |
| ff_hot  | 85  | 2460 | 2460        | 0  | +0.26 | +0.64 | +0.38 |

The model is within one count of the transistors at every point, and the
transfer bench's prediction within 0.50 count of the residue-corrected
departure. A single conversion's count carries up to one count of the
charge left on C_int, so the three points at one count (tt at 85 C, ff_hot
at -40 C, and ff_hot at 27 C with the measured start_bit) lie 0.54, 0.56 and
0.6 count from the transistors' 4096 times the DC ratio plus their
departure. Neither the model nor its bench needed a
change for this: the model's channel deck already ran at the 5 ns Gear step
and its transfer runs at 2 ns. The model bench runs gave model_agreement 0
counts and model_balance +0.0046, +0.0003 and -0.0018 count at tt, ss_cold
and ff_hot, the figures of the CI run of 2026-12-23.

After the 27 C trim the 5 ns departures move a reading by at most 0.12 C
over the range (ss_cold at -40 C, +0.74 count against 27 C), against the
transfer row's bound of 0.5 C and the -0.84 to -2.67 C that the 20 ns
counts implied in R24.

### 12.6 What was run and what was not

Run: the 18 full conversions and 9 DC ratios of section 12.1, the model and
transfer benches of section 12.5 at the three corners, and the clean-clone
CI run of 2026-12-23 (README, section Results), whose departure row gave
+0.0995, +0.1302 and -0.0341 C at tt, ss_cold and ff_hot against ±0.25 C.

Not run:
- 4096-cycle conversions on transistors at the other supplies and at the
  crossings of `make crossings`, and with mismatch samples.
- 4096-cycle conversions at steps other than 5 ns Gear and 20 ns
  trapezoidal; the 5 ns step was not checked against a finer one at 4096
  cycles.

## 13 Trim arithmetic and the two-point trim

### 13.1 Design

lewt_control computes x = count - offset - C27 and result = C27 + (1 + G)(x +
K x^2) after the count, with C27 = 2091 (the count that reads 27 C), G =
gain / 2^15 and K = 1193 / 2^26 behind the curvature input. One shift-and-add
multiplier forms x^2, K x^2 and G y in turn, 12 steps each, so ready follows
the end of run by 36 cycles. With the gain word zero and the curvature input
low the result is the code itself and ready rises with the end of run, so the
one-point mode keeps the function and the timing of the locked logic rows
and the channel benches need no longer runs. Each product is rounded to a
sixteenth of a count, and result carries four fraction bits on its own port,
so the arithmetic adds at most 0.065 count (0.010 C).

K is the second-order coefficient of a least-squares fit of the DC code
against the ideal code at tt and 1.8 V from -40 to 85 C (1193 / 2^26, with
1185 and 1204 at ss_cold and ff_hot). The minimax fits at tt of the one-point
and the two-point modes with exact arithmetic give 1180 to 1220, so the
curvature is one coefficient for every corner. With exact arithmetic
(fractional offset, no count quantization) the correction leaves 0.13, 0.20
and 0.25 C at tt, ss_cold and ff_hot after the one-point trim and 0.11 C
after the two-point trim at 27 and -40 C.

The trim figures come from the front end's DC ratios through the logic's
RTL. lewt_trim_tb turns each ratio into the 4096-cycle bit stream of an ideal
first-order modulator that starts at its threshold, and benches/post/trim.tcl
sets the words from the logic's own readings at the trim points, as the
datasheet's procedure does, before it reads every other point. The model
bench runs the same procedure on the real-number model.

### 13.2 Count quantization dominates the trimmed error

The rows read 4096-cycle counts, and one count is 0.157 C. Each reading
carries up to half a count of quantization, and the offset word adds a fixed
+0.43 count: 27 C lies at code 2090.57, and an integer offset word can only
bring an integer reading to 2091. The two-point trim also carries the
quantization of its second reading into the gain word, 0.23 percent a count
at -40 C. These terms move the figures by -0.01 to +0.18 C from the
exact-arithmetic figures of section 13.1 (by +0.18 C at ss_cold in the
one-point mode). They are the reason two of the rows below miss, and they are a
property of one 4096-cycle conversion, which the logic cannot change without
a wider offset word or longer trim readings. A part in silicon has 0.077 C rms
of noise a conversion (datasheet, section 5.5), which dithers the count, so
the procedure averages 16 conversions at each trim point. The DC-ratio
figures here have no noise and use one conversion.

### 13.3 Second trim temperature

The second point was chosen for the cold chain from the 30 fixed-seed
samples of each CI corner and the nominal sweeps (run D11 and the same
folders with the second point moved, K = 1193). The table gives the two-point
mismatch sigma at 1.8 V at the worst corner, and the largest systematic
error of the two-point mode over the corners, supplies and judged
temperatures.

| Second point | sigma -40 C | sigma -20 C | sigma 0 C | sigma 60 C | sigma 85 C | systematic |
|---|---|---|---|---|---|---|
| -40 C (kept) | trim point | 0.071 C | 0.067 C | 0.146 C | 0.269 C | 0.236 C |
| -20 C | 0.103 C | trim point | 0.052 C | 0.135 C | 0.251 C | 0.364 C |
| 60 C | 0.294 C | 0.192 C | 0.106 C | trim point | 0.109 C | 0.538 C |
| 85 C | 0.310 C | 0.203 C | 0.110 C | 0.063 C | trim point | 0.429 C |

A hot second point leaves the cold end, where a cold-chain tag spends its
life, on a long extrapolation. At -40 C the refrigerated and frozen bands
(about -30 to +8 C) lie between the two trim points, where the sigma is
0.05 to 0.07 C, and the extrapolated end is 85 C, which a cold-chain tag
meets only in transit faults. -40 C also meets the two-point systematic row,
which -20 C misses at ss_cold (85 C at 1.8 V reads +0.364 C).

### 13.4 Attempts on the rows that miss

inaccuracy_curved (one-point trim with the curvature term, 0.35 C) misses at
ss_cold, where 1.98 V at -40 C reads +0.380 C. The corner's slope (its
least-squares gain is 1.0018 against tt), the supply shift of +0.10 C at
-40 C and the count quantization add there, and a one-point trim removes
none of them.

| Attempt | K / 2^26 | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1, least-squares fit at tt and 1.8 V (kept) | 1193 | 0.235 C | 0.380 C | 0.239 C |
| 2, minimax of the one-point mode at tt and 1.8 V, exact arithmetic | 1180 | 0.235 C | 0.370 C | 0.249 C |
| 3, balanced over the three CI corners | 1100 | 0.235 C | 0.341 C | 0.279 C |

Attempt 3 meets the row at the three CI corners but was not kept. Its K is
not a fit of the curvature at tt but a trade of the ss_cold corner's slope
against ff_hot's, which raises the exact-arithmetic error at ff_hot from
0.25 to 0.29 C, and a row met by that trade at three corners need not hold
at the other combinations of process and supply.

mismatch_two_point_p85 (two-point sigma at 85 C, 0.25 C) misses at ss_cold
with 0.269 C (0.223 C at tt, 0.212 C at ff_hot). Attempt 1 put the second
point at -20 C (0.2505 C), attempt 2 at -40 C (kept, 0.269 C) and attempt 3
at -40 C with K = 1100 (0.270 C). A second point at 60 or 85 C meets 85 C but
leaves -40 C at 0.29 to 0.31 C (section 13.3). With one second point the
sigma at the far end of the range stays near 0.25 C at ss_cold, from the
mismatch terms that bend the ratio and the quantization of the trim
readings.

Both rows stay in signoff/pending with these attempts.

### 13.5 A fifth fault lengthened CI

With the planted fault of the arithmetic (gain_rounding_dropped) as a fifth
fault in signoff/lewt.toml, the two model faults there each ran one model
bench alone before the other two, and the faults took 579 and 642 s in two
clean-clone runs, so CI took 30.6 and 30.9 minutes. With four faults the
last run before the trim arithmetic took 375 s for them.
Listing the model faults first changed nothing, and `signoff run -j 10`
lengthened the specification pass from 1128 to 1428 s. The fault and a
second run of the logic bench now sit in signoff/lewt_trim.toml, which
signs off in about 20 s, and lewt.toml keeps its four faults.

CI still takes longer than before. The two clean-clone runs of that layout
took 32.9 and 31.4 minutes (specification pass 1369 and 1254 s, faults 512
and 528 s), against 25.8 minutes (1111 and 375 s) for the last run before the
trim arithmetic on the same day. The mismatch samples' added points and
logic runs hold the channel runs back by 19 s (they start 62 s into the
pass, not 43 s), and the model benches of the faults ran about 30 percent
slower (the tt model bench's transfer runs 170 s against 122 s) with no change
to their transistor decks. The first of the two runs may have shared the
machine with processes left by a stopped run. Run side by side on an idle
machine, the model bench's channel deck (tt) of the last run before the trim
arithmetic and of this one took 153 and 155 s, so the deck with the new ports
is not the cause. The post-processing of a model bench grew from 8 to 21 s
with the trim procedure. The cause of the rest was not found. With the model
bench's runs one after another (section 10.4) CI took 28.5 minutes.

### 13.6 Icarus and a concatenation in $isunknown

In lewt_trim_tb, `$isunknown({result, fraction})` returned true for a
known signed result and a known unsigned fraction, and stopped the first
run. The bench tests each port on its own.

### 13.7 What was run and what was not

Run: `make datasheet DATASHEET_STEPS=trim` (run D11, the three CI corners
with 30 samples each), the same sample folders through the logic with the
second point at -20, 60 and 85 C and with K = 1000, 1100, 1180 and 1300,
the model bench at tt (`signoff sim signoff/lewt.toml model --corner tt`),
the channel bench at tt and 27 C with the new ports in d_cosim, the logic
bench on the RTL and on the routed netlist, the reset test, and the flow
(setup slack 300.1 ns, hold slack 0.24 ns, no DRC or antenna violation).

Not run: the trim rows at the crossings of `make crossings`, the trim modes
on transistor conversions (the long conversions of section 12 ran with the
words at zero), and a procedure with noisy, averaged readings.

## 14 dem mode

### 14.1 State lines in the logic

lewt_control takes dem as a start is accepted and drives the 3-bit output
state. The state index is the top three bits of the period count, so it
steps every N/8 periods without a counter of its own, and its Gray code is
registered beside run, so the lines change only on the edge that starts a
period and never pass through a third value. With dem low, or with run low,
the lines are 000 and the logic is as before. The logic testbench checks the
length and edge of every state, the Gray sequence, the return to 000 with
the end of run and with dem low, a start pulse and a reset during a dem
conversion, and conversions of the channel model with unequal state currents
against a charge balance taken state by state (68 conversions, no failure).
The model follows the lines, with the currents of each state and the charge
of a state change as optional parameters, and every present parameter file
gives the figures it gave before. The flow gives 300.1 ns of setup slack
and 0.24 ns of hold slack, with no DRC or antenna violation.

In the channel decks the lines stay in the digital domain with dem low,
because lewt_channel does not take them yet.

### 14.2 The analog blocks, built but not yet in the channel

The rotated bank, the chopped PTAT amplifier and the non-overlapping state
pairs in lewt_power are drawn and simulated on the branch dem, which is not
yet merged. The bank holds four vbp units and two vbv units with their
cascodes, a PMOS switch from each unit to each of its roles, the position
decode and the swap of the NMOS return pair. A1 swaps its input pair as
devices and its three mirror stacks diode for output through lvt
transmission gates, and lewt_power gives each state line a pair that is low
on both sides for 3.2 ns at ff_hot and 6.4 ns at ss_cold. The bank is drawn
in 13,912 um2 with its six units in one common-centroid array and a dummy
ring, the core in 42,227 um2 with a 5 by 5 pnp array and a ring of dummies,
both DRC-clean and LVS-matched (56,139 um2 together, against 106,580 um2
before).

On the schematics, at tt with 30 samples, the mismatch sigma of the mean of
the eight states' DC ratios after one-point trim is 0.204 C at -40 C and
0.149 C at 85 C, against 0.654 C and 0.510 C in plain mode on the same
samples, and the systematic error with dem high is 0.640 C. With a fixed
stand-in for the bank, both bias loops keep 51.7 to 58.6 degrees of margin
in both chopper polarities at the three corners, on the schematic and on
the extracted core, and a state change of the extracted bank alone puts at
most 10.2 fC into vg.

### 14.3 Why the branch is not merged

With the new bank every DC point needs gmin stepping, about 2,000 Newton
iterations for the first operating point against 500 before, so a
frontend_dc mismatch sample takes 62 s against 4 s, and the nominal sweeps
at tt 8 minutes. The core with a fixed stand-in for the bank converges as
before, so the cause lies in the bank or in its decode. At that cost the
mismatch samples alone would add about 10 minutes to CI on 8 cores. The cause
must be found before the branch can be merged, and the R15 conversion pair,
the model bench in dem mode, the state-change bench on the whole front end
and the crossings remain to be run.

### 14.4 What was run and what was not

Run: the logic testbench, the reset test and the flow (`signoff sim
signoff/lewt.toml logic_flow logic_bench logic_reset`), the channel bench at
tt with the new d_cosim ports, the measurement tests, and on the branch
frontend_dc at tt on the schematics with 30 samples and on the extracted
cells with 4 samples, each block at the three CI corners in block decks
outside the project, and DRC and LVS of both drawn cells.

Not run on the branch: the full sign-off, `make crossings`, the state-change
and bias_ac benches on the whole front end, and any channel conversion with
dem high.
