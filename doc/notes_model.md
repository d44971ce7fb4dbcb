# Model rows that see the transition charges

These notes continue section 8 of the design notes. Every figure comes from
`signoff sim signoff/lewt.toml model --corner C --at temp=27 --out
build/runs/model_C` (run D8 of the datasheet, C = tt, ss_cold, ff_hot) on
this branch, or from the same command run in a copy of the project with a
planted fault applied, as each note says. The model bench's figures do not
depend on the corner temperature, because its channel run is always at 27 C
and its sweeps cover -40 to 85 C.

## 8.5 A free-running model parts from the transistors on one decision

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

## 8.6 Trajectory and decision rows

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

## 8.7 Planted fault: transition charges dropped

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

## 8.8 start_bit and the exact trim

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

## 8.9 Latch fault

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

## 8.10 CI time

The followed 128-cycle run and the second start of each 4096-cycle
conversion add about 5 s of Icarus to each model bench run, about 60 s of
one core over the 12 model bench runs of a CI run (six in the
specification pass, three each for the two model faults). The new fault
adds three model bench runs, each about 520 s of ngspice on one core (44 s
of sweeps, three transfer runs of about 95 s and a channel run of about
200 s, at most four at a time), so about 26 core-minutes and one model
bench's wall time of about 3.5 minutes where the fault pass has the cores.
