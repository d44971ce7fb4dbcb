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
channel bench keeps its 20 ns step for its ±2-count rows, so those rows carry
an error of about 0.1 count from it.

## 9 Mismatch against its budget

`make datasheet` also ran the front end with one device group's mismatch at a
time (datasheet, section 6.1). At -40 C the core mirror gives 0.35 C sigma and
the loop amplifiers 0.37 C, against 0.13 C and 0.29 C in the architecture's
error budget, while the total of 0.63 C meets the 0.7 C limit. The pnp pair,
the bank copies, the NMOS return and the resistors stay within their
allocations. No change was made. A larger core mirror and larger amplifier
loads would be the next step if margin is needed.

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
- The runs went one after another. The channel conversion now runs beside the
  front-end sweeps, and the three transfer runs side by side after them.
- The conversion ran with the trapezoidal rule at 2 ns (8.4). Gear
  integration at 5 ns gave the same bits, t_bit within 0.4 ns, transition
  charges within 0.3 fC and a transistor balance within 0.004 count at all
  three corners, in 60 % of the time; Gear at 10 ns spread the transition
  charges by 8 fC at ff_hot and was not taken.

A run now takes about 3 minutes at each corner (run D7 of the datasheet,
where the channel conversion took 155 to 171 s). model_agreement stayed 0
counts at every corner, and model_balance went from +0.006, +0.003 and -0.002 to +0.003, +0.000 and
+0.001 count at tt, ss_cold and ff_hot. Five clean-clone runs of `.ci/run`
then took 24, 27, 29, 29 and 21 minutes, with the same figures; the fifth, on
the benches as they stand, spent 15.4 minutes in the specification pass of
signoff/lewt.toml and 4.9 in its planted faults. The same runs took longer in the later passes
(the channel run at tt 157 to 210 s), and the third had other simulations
beside it. The margin to 30 minutes is thin. The end of the specification
pass is the three transfer runs, which signoff starts last, after the model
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
The worst, 0.676 C at ss_cold, meets 0.7 C with a margin of 3.5 percent.
