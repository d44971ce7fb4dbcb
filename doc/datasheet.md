# LEWT temperature-to-digital macro, datasheet

## 1 Description

LEWT converts die temperature into a count for a cold-chain RFID sensor tag
on SKY130. A substrate pnp pair biased at 1:8 sets a PTAT current I_TEMP, and
a second pnp with a resistor sets I_VBE = VBE/R2. A first-order current-mode
delta-sigma loop balances the two currents on a 3.1 pF MIM integrating
capacitor, so the share of ones in a conversion is

    mu = I_TEMP / (I_TEMP + I_VBE)

which rises nearly in proportion to absolute temperature. The control logic
wakes the analog channel, holds the integrator in reset for 64 clock cycles,
runs a conversion of 4096 cycles, counts the ones and subtracts a 10-bit
signed trim word. The temperature is read as T = 644.6 mu - 302.0 (C), a
scale fitted to the typical corner at 1.8 V, and the trim word is taken at
27 C and 1.8 V. One count of a 4096-cycle conversion is about 0.16 C. The
logic can also remove the curvature of VBE and apply a gain word set at a
second trim temperature (section 9).

Every figure below names its source. "Extracted" means that the bias core
and the mirror bank are simulated from their capacitance-only extraction and
lewt_integrator, lewt_comparator and lewt_power from their schematics with
estimated wire loads. Figures taken from the CI run on a clean clone that
the README names (section 2, Results) are marked CI. The other
figures come from the runs listed below, D1 to D7 by `make datasheet`, each
made by the command shown and kept in its folder.

| Run | Command or method | Folder |
|---|---|---|
| D1 | `signoff sim signoff/lewt.toml frontend_dc --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/datasheet/frontend_dc` | build/datasheet/frontend_dc |
| D2 | `signoff sim signoff/lewt.toml frontend_dc --corner tt --samples 30 -j 3 --out build/datasheet/frontend_dc_mismatch` | build/datasheet/frontend_dc_mismatch |
| D3 | the decks of D2, one device group's mismatch at a time, `ngspice -b run.sp` with seeds 1 to 30 | build/datasheet/groups |
| D4 | `.noise` decks made from the tt deck of D1, `ngspice -b run.sp` | build/datasheet/noise |
| D5 | `signoff sim signoff/lewt.toml transfer --corner tt,ss_cold,ff_hot -j 2 --out build/datasheet/transfer` | build/datasheet/transfer |
| D6 | `signoff sim signoff/lewt.toml wakeup --corner tt --out build/datasheet/wakeup_tt` | build/datasheet/wakeup_tt |
| D7 | `signoff sim signoff/lewt.toml model --corner C --out build/datasheet/model_C`, C = tt, ss_cold, ff_hot | build/datasheet/model_C |
| D8 | `signoff sim signoff/lewt.toml model --corner C --at temp=27 --samples 0 -j 1 --out build/runs/model_C`, C = tt, ss_cold, ff_hot, outside `make datasheet`, run again on 2026-12-23 after the wake-up fix | build/runs/model_C |
| D9 | `JOBS=3 make crossings`, outside `make datasheet`; its table is doc/crossings.md | build/crossings |
| D10 | `JOBS=9 CYCLES=4096 make long-conversions`, outside `make datasheet`, run on 2026-12-23; its table is doc/long_conversions.md | build/long |
| D11 | `signoff sim signoff/lewt.toml frontend_dc --corner tt,ss_cold,ff_hot --samples 30 -j 3 --out build/datasheet/frontend_dc_trim`, then each folder through the logic (`make datasheet DATASHEET_STEPS=trim`, 2026-12-24) | build/datasheet/frontend_dc_trim |

The tables that the plots draw are written to build/datasheet/tables by
doc/plots/datasheet.sh.
Runs D2, D3, D5 and D7 were last made on 2026-12-23, on the present
circuit.

## 2 Ports

The analog channel lewt_channel has the ports listed below. It runs in the
VDDA domain and takes its controls from lewt_control through kit standard
cells.

| Port | Dir | Function |
|---|---|---|
| VDDA | supply | analog supply, 1.62 to 1.98 V |
| VSSA | supply | analog ground |
| clk | in | 1 MHz conversion clock |
| en | in | analog power enable, high while awake |
| rst_int | in | holds the integrator in reset |
| run | in | conversion window |
| bit | out | modulator bit |

The conversion-control logic lewt_control has the ports listed below.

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

The result is computed from the count as

    x = count - offset - C27
    result + fraction / 16 = C27 + (1 + G)(x + K x^2)

with C27 = 2091, the count that reads 27 C, G = gain / 2^15 and K = 1193 /
2^26 while curvature is high (K = 0 while it is low). With gain zero and
curvature low this is count - offset, fraction is zero and ready rises with
the end of run. Otherwise one shift-and-add multiplier forms the three
products after the count and ready rises 36 cycles after the end of run. The
words must be held from start until ready. The words of the arithmetic are
listed below.

| Quantity | Format | Rounding |
|---|---|---|
| x | 14-bit signed, counts | exact |
| x^2 | 23-bit unsigned, counts^2 | exact |
| K x^2 | 13-bit magnitude, sixteenths of a count | nearest, halves away from zero |
| y = x + K x^2 | 17-bit signed, sixteenths | exact |
| G y | 13-bit magnitude, sixteenths | nearest, halves away from zero |
| result, fraction | 18-bit signed, sixteenths | exact |

The two roundings add at most 0.065 count (0.010 C) to any result. Over the
whole range of count (0 to 4096), offset and gain the result lies between
-546 and +4884 counts (logic testbench), inside its 14 bits.

The state lines serve dem mode, the rotation of the matched sources and the
chopping of the PTAT amplifier. While run and the taken dem are high, the
state index steps from 0 to 7, each value held for exactly N/8 periods and
changed only on the rising clock edge that starts a period. The lines carry
its Gray code, 000, 001, 011, 010, 110, 111, 101 and 100, so exactly one line
changes at each step, and they return to 000 with the end of run. N must be
eight times a power of two. The analog channel does not take the lines yet,
so dem must be held low, and every figure of this datasheet is of plain mode.

## 3 Operating conditions

The macro is specified over the conditions below.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 1.62 | 1.8 | 1.98 | V |
| Die temperature | -40 | | 85 | C |
| Clock frequency | | 1 | | MHz |
| Conversion length | | 4096 | | cycles |
| Wake-up window before a conversion | | 64 | | cycles |

The rows and curves are simulated at the corners below. frontend_dc sweeps
temperature and supply, and transfer sets its own three temperatures, each
with the corner's process, resistor and capacitor models.

| Corner | Process | VDDA (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | typical |
| ss_cold | ss | 1.62 | -40 | high | high |
| ff_hot | ff | 1.98 | 85 | low | low |

## 4 Electrical characteristics

The characteristics below hold over the operating conditions unless a
condition is given. A worst value names the corner where it occurs.

| Parameter | Conditions | Value | Limit | Source | Run |
|---|---|---|---|---|---|
| Ratio mu | tt, 1.8 V, at -40, 27 and 85 C | 0.406, 0.511, 0.600 | | extracted | D1 |
| Ratio slope | tt, 1.8 V, -40 to 85 C | 1.55e-3 per K | | extracted | D1 |
| Inaccuracy after one-point trim | -40 to 85 C, 1.62 to 1.98 V | 0.77 C (ff_hot) | 3.0 C | extracted | D1 |
| Inaccuracy after one-point trim | 0 to 70 C, 1.62 to 1.98 V | 0.36 C (ss_cold) | 1.5 C (stretch) | extracted | D1 |
| Mismatch sigma after trim | tt, -40 C, 30 samples | 0.65 C | 0.7 C | extracted | D2 |
| Mismatch sigma after trim | tt, 85 C, 30 samples | 0.39 C | 0.7 C | extracted | D2 |
| Mismatch sigma before trim | tt, 27 C, 30 samples | 2.39 C | reported | extracted | D2 |
| Mismatch sigma after trim | -40 C, 30 samples at each of tt, ss_cold and ff_hot | 0.689 C (ss_cold) | 0.7 C | extracted | CI |
| Mismatch sigma after trim | 85 C, 30 samples at each of tt, ss_cold and ff_hot | 0.419 C (ss_cold) | 0.7 C | extracted | CI |
| Transfer departure after trim | -40 and 85 C against 27 C | 0.059 C (ss_cold) | 0.5 C (project row) | extracted | D5 |
| Converted less DC ratio, residue-corrected 128 cycles | each corner at its own temperature | +0.130 C (ss_cold) | ±0.25 C (project row) | extracted | CI |
| Converted less DC ratio after trim, 4096 cycles | tt, ss_cold, ff_hot at -40 and 85 C against 27 C | 0.12 C (ss_cold, -40 C) | | extracted | D10 |
| Count error, 128 cycles | tt at -40, 27 and 85 C | 0.62 count (27 C) | ±2 count | extracted | CI |
| Count error, 128 cycles | each corner at its own temperature | 0.62 count (tt) | ±2 count | extracted | CI |
| Count error, 128 cycles | 27 C at every corner | 0.66 count (ss_cold) | ±2 count | extracted | CI |
| Count error, 128 cycles | tt, 27 C, started 20 mV off the threshold | -0.38 count | ±2 count | extracted | CI |
| Active supply current | tt, 1.8 V, 27 C, converting | 15.8 uA | 25 uA | extracted | CI |
| Power-down supply current | -40 to 85 C, clock running | 0.075 uA (ff_hot, 85 C) | 0.5 uA | extracted | CI |
| Wake-up to 1 % of the final ratio | tt | 10.4 us | 50 us | extracted | D6 |
| Wake-up to 1 % of the final ratio | every corner | 21.35 us (ss_cold) | 50 us | extracted | CI |
| Wake-up to 1 % of the final ratio | 50 crossings of process, supply, temperature and passives | 22.8 us (fs, 1.62 V, -40 C, high passives) | 50 us, 45 us held | extracted | D9 |
| Bias error after 10 us and 1 ms supply ramps | every corner | 0.003 % (ss_cold) | 1 % | extracted | CI |
| Integrator phase margin | extracted bank as load | 69.3 deg (ff_hot) | 55 deg | extracted | CI |
| Bias loop phase margin | both loops of the bias core | 50.9 deg (ff_hot) | 45 deg | extracted | CI |
| Charge per steering transition | mirror bank alone | 1.90 fC (ff_hot) | 2 fC (project row) | extracted bank | CI |
| Temperature noise, one 4096-cycle conversion | tt, 27 C, estimate | 0.077 C rms | | extracted, .noise | D4 |
| Model minus transistor count, 128 cycles | 27 C, every corner | 0 count | ±2 count | model and extracted | D8 |
| Model minus transistor balance, 128 cycles | 27 C, every corner | +0.005 count (tt) | ±0.05 count (project row) | model and extracted | D8 |
| Model minus transistor out - vg, bits followed | 27 C, every corner, edges 2 to 128 | 1.48 mV (tt) | 3.0 mV (project row) | model and extracted | D8 |
| Model decisions differing outside the unresolved band | 27 C, every corner, edges 1 to 127 | 0 | 0 (project row) | model and extracted | D8 |
| 4096-cycle model inaccuracy, trim word | -40 to 85 C, 1.62 to 1.98 V, either start | 0.60 C (tt and ff_hot) | 2 C (stretch), 3.0 C | model | D8 |
| 4096-cycle model inaccuracy, exact trim | -40 to 85 C, 1.62 to 1.98 V, either start | 0.67 C (tt and ff_hot) | | model | D8 |
| Inaccuracy after one-point trim with the curvature term | -40, -20, 0, 27, 60 and 85 C, 1.62 to 1.98 V, 4096-cycle counts through the logic | 0.380 C (ss_cold) | 0.35 C (project row, pending) | extracted and RTL | D11 |
| Inaccuracy after two-point trim with the curvature term | the same points, trims at 27 and -40 C | 0.236 C (ss_cold) | 0.25 C (project row) | extracted and RTL | D11 |
| Mismatch sigma after two-point trim | -20, 0, 60 and 85 C, 30 samples at each of tt, ss_cold and ff_hot | 0.071, 0.067, 0.146 and 0.269 C | 0.25 C (project rows, 85 C pending) | extracted and RTL | D11 |
| Logic testbench failures | RTL around the model, 52 conversions | 0 | 0 | RTL and model | CI |

## 5 Curves

### 5.1 Ratio against temperature

The ratio of the built front end is plotted at 1.8 V for the three corners,
with the values of the LEWT architecture (section 1) as points. The built
ratio lies about 0.04 to 0.05 above those values (0.406, 0.511 and 0.600
against 0.36, 0.47 and 0.56 at -40, 27 and 85 C), and its slope of
1.55e-3 per K is close to the planned 1.54e-3 per K. The reading's scale
(644.6 and -302.0) was fitted to the built ratio at tt, so the offset does
not enter the reading. The lower panel shows that ss_cold and ff_hot stay
within 0.0004 of tt over the whole range.

![Ratio mu against temperature](plots/mu.png)

Source: extracted bias core and mirror bank, schematic lewt_power, run D1.

### 5.2 Error after one-point trim

Each corner is trimmed at 27 C and 1.8 V with its own 4096-cycle trim word
(1, 1 and 2 counts at tt, ss_cold and ff_hot), and the word is then held for
the 1.62 V and 1.98 V sweeps. The largest error is -0.77 C at ff_hot, 1.62 V
and -40 C. The bow of the curves has the shape of the VBE curvature that the
LEWT architecture (section 4) budgets at about 0.7 C, and supply moves each
curve by less than 0.15 C.

![Trimmed error against temperature](plots/trimmed_error.png)

Source: extracted bias core and mirror bank, schematic lewt_power, run D1.

### 5.3 Transfer error

The modulator converts a ratio that differs slightly from the DC ratio,
because switch charge injection, the swing of vg and comparator kickback add
charge at each bit transition. The transfer bench measures that difference
(delta_mu) at -40, 27 and 85 C. After the trim at 27 C only its change with
temperature remains, plotted in C as (delta_mu(T) - delta_mu(27)) divided by
the DC slope of the same run. The three points of each corner are joined by
straight lines, which do not stand for measured values in between.

![Transfer departure](plots/transfer.png)

Source: extracted bias core and mirror bank, other cells schematic, run D5.
The departures are listed below.

| Corner | -40 C | 85 C |
|---|---|---|
| tt | +0.017 C | -0.041 C |
| ss_cold | +0.059 C | -0.046 C |
| ff_hot | +0.023 C | -0.011 C |

The 4096-cycle conversion was also run on transistors, with the logic built
for N = 4096, at the three corners at -40, 27 and 85 C (9 ngspice runs of
run D10 at a 5 ns Gear step). Its count lies -0.4 to +1.6 above 4096 times the
DC ratio of the same deck's front-end copy, and its residue-corrected
departure, the converted ratio less the DC ratio scaled to 4096 cycles, lies
between -0.13 and +1.27 counts. After the trim at 27 C the departure moves a
reading by at most 0.12 C (ss_cold, -40 C). The model counts of section 7
lie within one count of these counts, and the transfer bench's 4096
delta_mu within 0.50 count of the departures (design notes, section 12.5).
Each point's count and departure is listed in doc/long_conversions.md, the
table that run D10 writes.

Run D10 also made the same 9 conversions at the 20 ns trapezoidal step that
the channel deck first used. They count up to 17.8 above 4096 times the DC
ratio (ss_cold, -40 C), because that step moves the modulator's two
transition charges apart (design notes, section 12.3.1). The benches therefore run the channel at the 5 ns Gear step.

### 5.4 Wake-up

The wake-up bench enables the macro at 5 us and steers I_TEMP into the
virtual ground and I_VBE from vcm at the same time, so both currents are seen
from the enable edge on. The upper panel shows the two currents and the lower
one the ratio against its final value (mean of the last 10 us) with the 1 %
band. The ratio stays inside the band from 10.4 us on, against the 50 us
limit. Power-down holds vbp at VDDA and vbv at VSSA. At the enable edge
lewt_power joins the two lines through a transmission gate while the start-up
injector runs, so they share their charge and reach their operating range
within about 1 us, and the loops trim the rest. I_VBE overshoots to about
0.95 uA at the edge. Over the 50 crossings of `make crossings` (run D9) the
slowest wake-up is 22.8 us, at fs, 1.62 V, -40 C and high passives.

![Wake-up at tt](plots/wakeup.png)

Source: extracted bias core and mirror bank, other cells schematic, run D6.

### 5.5 Noise estimate

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise of a conversion is an estimate. A `.noise` analysis
of the tt front end gives the current noise into the virtual ground with the
bit held low (I_TEMP) and high (I_VBE). Each density is integrated over one
4096-cycle conversion (4.096 ms, sinc-squared weighting, 0.1 Hz to 1 MHz),
I_TEMP's noise counts in the (1 - mu) of the periods whose bit is 0 and
I_VBE's in the others, and the two are taken as uncorrelated. Each share is
weighted as white noise, which bounds the flicker part from above. The
estimate is 0.077 C rms for one conversion at 27 C. Nearly all of it is
flicker noise below 1 kHz, so the figure depends on the lowest frequency
taken, and starting at 1 Hz gives 0.064 C. Noise of the integrator amplifier
and of the comparator is not included.

![Front-end current noise](plots/noise.png)

Source: `.noise` of the extracted bias core and mirror bank with schematic
lewt_power at tt, 27 C, 1.8 V, run D4.

## 6 Mismatch

The mismatch runs use the kit's fixed-seed mismatch models with 30 samples.
The mismatch rows of the sign-off configuration draw them at tt, ss_cold and
ff_hot, and the curves and the contribution split below are taken at tt.
Each sample is trimmed at 27 C and 1.8 V with its own trim word. The sample
curves are plotted below with the curve without mismatch. With the same seeds
the trimmed sigma at -40 C is 0.650 C at tt, 0.689 C at ss_cold and 0.573 C at
ff_hot, and at 85 C 0.390, 0.419 and 0.395 C (CI).

Runs D2 and D3 were made again on 2026-12-23 on the present circuit, and
D2 gives the figures of the CI run at tt. Before the transmission gate of
section 5.4 was added to lewt_power, the same seeds gave 0.626 C at -40 C,
0.505 C at 85 C and 3.14 C before trim at tt. lewt_power is the first
instance of the deck, so its added transistors take the first draws of each
seed and every later device draws a different value: each seed is a
different sample now, and 30 samples carry about 13 % of error in a sigma.
The nominal ratio did not move (design notes, section 11.4).

A sign-off sample sweeps only 1.8 V at -40, 25, 30 and 85 C, the points that
its figures need. For the curves, `make datasheet` runs the deck of each D2
sample again with its full 1.8 V sweep and checks each curve against the
sample's own figures at -40 and 85 C.

![Trimmed error of the mismatch samples](plots/mismatch.png)

Source: extracted bias core and mirror bank, schematic lewt_power, run D2.

### 6.1 Contributions

The split below was obtained by keeping the mismatch of one device group at a
time (run D3). The decks and cells of the 30 samples of D2 were copied, and every instance outside the group was given
mult=1e12. In the kit's models (models_fet.spice, models_bjt.spice and the
res_high_po and cap_mim models) the subcircuit parameter mult appears only
under the square root that divides each mismatch term, so such an instance
keeps its device and loses its mismatch. This was checked on single devices
before the runs (nfet_01v8 W=4 L=20, pnp_05v5_W3p40L3p40 and
res_high_po_1p41 L=155.1). With mult=1e12 each device's current matched the
run without mismatch to within 1e-8 of its value, the same devices with
mult=1 moved by 1e-4 to 4e-3, and in a deck of two nfet_01v8 the second
device's mismatch did not change when the first one's mult did. Every
instance draws its random numbers in the same order whatever its mult, so
each group run sees exactly the mismatch of the sample of the same seed. The
decks with every device's mismatch repeat the sign-off samples exactly,
which the script checks on seed 1.

The table uses an exact trim, in which the reading at 27 C and 1.8 V is set
to 27 C, in place of the integer trim word. The rounding of the word alone
spreads the trimmed error uniformly over one count (0.045 C sigma) and would
enter every group again. With the exact trim the moves of the groups add up
to the move of all devices together within 0.046 C at -40 C and 0.020 C at
85 C in every seed. The root sum of squares of the groups lies above the
sigma of all devices (0.675 against 0.637 C at -40 C), because over 30 draws
the groups' errors are correlated by chance, here partly cancelling. A sigma
from 30 samples carries a standard error of about 13 %.

The sigma of each group's trimmed error is listed below. Each group row is 30
runs with seeds 1 to 30 (run D3), and the rows of all devices are the 30
samples of run D2.

| Group | Instances | Sigma at -40 C | Sigma at 85 C |
|---|---|---|---|
| pnp Q1 and Q8 | 9 | 0.236 C | 0.163 C |
| pnp Q2 (VBE branch) | 1 | 0.010 C | 0.014 C |
| R1 and R2, with dummies | 43 | 0.003 C | 0.009 C |
| core mirror M1 to M4, cascodes and dummies | 18 | 0.287 C | 0.233 C |
| bank copies MT and MV, cascodes and dummies | 12 | 0.193 C | 0.145 C |
| NMOS return NR1 and NR2, with dummies | 6 | 0.055 C | 0.090 C |
| loop amplifier input pairs and loads | 28 | 0.526 C | 0.320 C |
| everything else | 97 | 0.002 C | 0.001 C |
| root sum of squares of the groups | | 0.675 C | 0.462 C |
| all devices, exact trim | | 0.637 C | 0.399 C |
| all devices, 4096-cycle trim word (the signed-off figure) | | 0.650 C | 0.390 C |

The loop amplifiers and the core mirror give most of the spread. At -40 C
the loop amplifiers' 0.53 C is well above the 0.29 C that the error budget
of the LEWT architecture (section 4) allocates to them, and the core
mirror's 0.29 C is above its 0.13 C. The pnp pair (0.24 C) sits just above
its 0.22 C, and the bank copies with the NMOS return (0.20 C together) and
the resistors stay within their allocations. With the seeds' draws moved by
lewt_power's added transistors, the amplifiers' share grew from 0.37 C and
the mirror's fell from 0.35 C; with 30 samples the split between the two is
not resolved better than that.

### 6.2 Device groups

The drawn cells come from extraction, so their instances are numbered by
Magic (X0, X1, ...) and do not carry the schematic's names. Each group is
found from the device model, its W and L and the nets on its terminals,
which keep the schematic's labels. The rules are listed below. An instance
that matches no rule falls in "everything else", and the script fails when
a group's instance count differs from the drawn cells'.

| Group | Cell | Rule |
|---|---|---|
| pnp Q1 and Q8 | lewt_bias_core | pnp_05v5_W3p40L3p40 with its emitter on a (Q1) or c (Q8a to Q8h) |
| pnp Q2 | lewt_bias_core | pnp_05v5_W3p40L3p40 with its emitter on d |
| R1 and R2 | lewt_bias_core | every res_high_po_1p41 segment of L = 155.1 um, with the two dummies |
| core mirror | lewt_bias_core | pfet_01v8 W=4 L=16 with its gate on vbp or vbv and a channel end on s1 to s4, W=4 L=1 cascodes with their gate on vcp and a channel end on s1 to s4, W=4 L=16 dummies |
| bank copies | lewt_mirror_bank | pfet_01v8 W=4 L=16 with its gate on vbp or vbv and a channel end on st or sv, W=4 L=1 cascodes on st or sv, W=4 dummies |
| NMOS return | lewt_mirror_bank | nfet_01v8 W=2 L=20 with its gate on hv, and the W=2 L=20 dummies |
| loop amplifiers | lewt_bias_core | every nfet_01v8_lvt and pfet_01v8_lvt (input pairs, PMOS loads and mirrors), nfet_01v8 W=4 L=20 on nm1, W=4 L=1 on vnc and W=2 L=10 on nm2 (output mirrors and their cascodes) |
| everything else | all three | tails, bias generators, vcm generator, MOS and MIM capacitors, RZ2, steering switches and their gates, lewt_power |

Note that pnp Q2 is kept apart from Q1 and Q8, because it sets I_VBE and does
not belong to the PTAT pair. The loop amplifiers' tail sources are in
"everything else", because their mismatch moves only the common mode.

## 7 Model

model/lewt_channel_model.sv is a real-number SystemVerilog model of
lewt_channel with the same ports. Once a clock period, at the rising edge, it
adds to C_int the charge that the period delivered: -I_TEMP T + q0_extra for
a 0 and I_VBE T + q1_extra for a 1, plus q01 or q10 when the bit differs from
the previous period's and q_run_start in the first period after reset. The
comparator then decides on out - vcm, which is v_int A/(1 + A) plus vg - vcm,
where vg sits off vcm by vg_offset plus r_track times the current of the
period just ended. The SR latch takes the decision t_bit later while run is
high and is cleared while run is low. The comparator also decides as run
rises, on the reset state, and that outcome is the parameter start_bit.

The model bench takes every parameter at the corner it is given from
transistor runs of the extracted core and bank and the schematic blocks.
The 4096-cycle conversions run at every 5 C from -40 to 85 C and at 1.62,
1.8 and 1.98 V, so most parameters are carried from the point where they
were measured to points where they were not. The parameters, their runs and
what each is carried across are listed below.

| Parameter | Run | Carried across |
|---|---|---|
| i_temp, i_vbe | front-end sweep -40 to 85 C at 1.62, 1.8 and 1.98 V, which also sets the transfer runs' balance current | nothing, taken at every point |
| q0_extra, q1_extra, q01, q10, c_int | transfer circuit without its front-end copy at -40, 27 and 85 C at the corner's supply, quadratic in temperature | supply |
| q_run_start, vg_offset, gain, r_track, t_bit | 128-cycle channel conversion at 27 C and the corner's supply without the front-end copy, Gear integration at a 5 ns step | supply and temperature |
| start_bit | the same channel conversion | supply and temperature, with both outcomes run in the 4096-cycle conversions |
| cmp_offset | a default of 0, used because the channel run's 1 and 0 decisions overlap and resolve no offset | supply and temperature |

cmp_offset is measured only when the channel run's highest 1 decision and
lowest 0 decision leave a gap wholly on one side of zero. At tt and ff_hot
the two kinds of decision overlap (by 2.6 and 3.0 mV of out - vcm), and at
ss_cold the gap between them (-0.49 to +3.19 mV) holds zero, so at every
corner the model runs with the default threshold of zero. start_bit is the comparator's
decision on a reset state that lies within a fraction of a millivolt of the
threshold, and no transistor run can give it at another temperature.
The 128-cycle comparison therefore starts from the channel run's own
outcome, and the 4096-cycle figure is the worse of the two outcomes at the
trim point and at every point of the grid.

At tt and 27 C the model's transition charges are -81.8 and +81.6 fC and its
steady charges lie within 0.2 fC of I T. The figures of the model bench are
listed below (run D8).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| transistor count, 128 cycles at 27 C | 66 | 66 | 66 |
| model count from the same start | 66 | 66 | 66 |
| transistor balance (count) | +0.023 | +0.012 | +0.025 |
| model balance (count) | +0.028 | +0.012 | +0.024 |
| trajectory difference, model following the transistors' bits | 1.48 mV | 0.47 mV | 1.21 mV |
| differing decisions outside the unresolved band | 0 | 0 | 0 |
| unresolved band of out - vcm | -0.06 to +0.67 mV | -0.49 to +3.18 mV | -3.41 to 0 mV |
| bit delay t_bit | 74 ns | 105 ns | 56 ns |
| tracking r_track | 26.2 kOhm | 29.7 kOhm | 22.6 kOhm |
| amplifier gain | 4823 | 4802 | 4451 |
| 4096-cycle inaccuracy, trim word | 0.60 C | 0.53 C | 0.60 C |
| 4096-cycle inaccuracy, exact trim | 0.67 C | 0.59 C | 0.67 C |
| DC ratio inaccuracy of the same sweeps, trim word | 0.58 C | 0.57 C | 0.77 C |
| DC ratio inaccuracy of the same sweeps, exact trim | 0.65 C | 0.52 C | 0.77 C |

The balance is the ones of periods 2 to 128 less 127 times the DC ratio,
less the charge left on C_int in units of one full step, with each end of
the window moved on to the moment the steering switches.

The trajectory is compared with the model's SR latch forced to the
transistors' bits, so that both integrate the same sequence. A free-running
model parts from the transistors wherever one decision falls within a
fraction of a millivolt of the threshold, and the two sequences then differ
by a full step for a dozen periods. The trajectory figure is the largest
difference of out - vg over edges 2 to 128. The transistor run resolves
the comparator's threshold only to its unresolved band, the range of out -
vcm from the lowest 0 decision to the highest 1 decision (or across the gap
between them), taken out to the model's threshold of zero. The limit of 3.0 mV was set
under the narrowest band of the three corners in the first runs (3.40 mV at
tt). The band depends on where one run's decisions fall, and since the
wake-up fix the tt run leaves only -0.06 to +0.67 mV unresolved, so at tt
the limit no longer lies under the band (design notes, section 11.5). It
stays a ninth of one missing transition charge, which is 75 to 99 fC, 27 to
29 mV on C_int, and the decisions are held by their own row. A decision is counted as differing only where the
transistors' out - vcm lies outside the band, widened by the difference of
the two states at that edge.

The 4096-cycle conversions use one trim at 27 C and 1.8 V of the same
corner. The trim word is the integer offset that the logic subtracts, and
the exact trim subtracts the unrounded offset of the 27 C count. Their
error is plotted below with the trim word. The largest errors lie at -40 C
and 1.62 V at tt and ff_hot and at 80 C and 1.62 V at ss_cold.

The model's figure at ff_hot sits 0.16 C under the DC figure of section 4,
although the model converts the same front end. A single 4096-cycle
conversion reads its ratio only to one count (0.157 C), and its count lies 0
to 1.3 counts above 4096 times the DC ratio, depending on the charge left on
C_int at the end. At ff_hot the trim point's count lies 0.39 count above its
DC value and the count at -40 C and 1.62 V 1.04 counts above, which lifts
the worst error from -0.77 C to -0.67 C. Rounding the trim offset of 2.43
counts to the word 2 lifts it by a further 0.07 C, to -0.60 C. At tt and
with an exact trim at ss_cold the model's figure sits above the DC figure
instead, by up to 0.04 C. The difference is quantization of the count and
of the trim, and the transfer error of section 5.3 (0.06 C at most) is
smaller than either.

![4096-cycle model error](plots/model_error.png)

Source: real-number model with parameters from the extracted front end and
the schematic blocks, run D7 (the measured start only, whose figures equal
those of run D8).

## 8 Layout

The drawn cells are shown below, as `make pictures` draws them from
build/layout. The bias core measures 296 by 338 um with 2.6 pF of extracted
wiring, and the mirror bank 138 by 48 um with 0.57 pF (CI). Q1 sits at the
centre of the 3 by 3 pnp array, M1 to M4 form one common-centroid row with
dummies at both ends, and R1's three segments are spread over the one array
of 43 segments so that their centroid is its centre.

![Bias core layout](lewt_bias_core_layout.png)

![Mirror bank layout](lewt_mirror_bank_layout.png)

## 9 Trim modes

The logic offers three trim modes, set by its words. Their figures below
come from the front end's DC ratios turned into 4096-cycle counts by an
ideal first-order modulator and read through the logic's RTL, with the words
set by the procedure of section 9.1 from the logic's own readings (run D11).
The systematic error is the largest over 1.62, 1.8 and 1.98 V at -40, -20,
0, 27, 60 and 85 C, and each sigma is taken over 30 fixed-seed samples at
1.8 V. Each column gives the worst of tt, ss_cold and ff_hot.

| Mode | Words | Systematic | Sigma -40 C | Sigma -20 C | Sigma 0 C | Sigma 60 C | Sigma 85 C |
|---|---|---|---|---|---|---|---|
| one point | offset | 0.761 C (ff_hot) | 0.699 C | 0.476 C | 0.257 C | 0.247 C | 0.411 C |
| one point with correction | offset, curvature high | 0.380 C (ss_cold) | 0.688 C | 0.472 C | 0.255 C | 0.249 C | 0.418 C |
| two points with correction | offset, gain, curvature high | 0.236 C (ss_cold) | trim point | 0.071 C | 0.067 C | 0.146 C | 0.269 C |

The one-point figures through the logic are read from counts, so they differ
from the inaccuracy row of section 4, which reads the DC ratio itself. Half
a count of quantization a reading, and a fixed +0.43 count from the integer
offset word (27 C lies at code 2090.57), add up to 0.18 C to these figures
(design notes, section 13.2). The model bench runs the same procedure on the
real-number model and gives 0.603, 0.111 and 0.239 C for the three modes at
tt (`signoff sim signoff/lewt.toml model --corner tt`, 2026-12-24).

### 9.1 Procedure

The die temperature at each step is taken from a reference thermometer, at
VDDA = 1.8 V. Each reading is result + fraction / 16, averaged over 16
conversions, because one conversion carries about 0.077 C rms of noise
(section 5.5). The figures above use one noiseless conversion.

1. At 27 C, with offset and gain zero and curvature as the mode has it,
   read R1. Set offset = round(R1 - 2090.57), where 2090.57 = 4096 (27 +
   302.0) / 644.6.
2. For the two-point mode, at -40 C, with that offset, gain zero and
   curvature high, read R2. Set gain = round(32768 ((1664.83 - 2091) / (R2 -
   2091) - 1)), where 1664.83 = 4096 (-40 + 302.0) / 644.6.
3. Read T = 644.6 (result + fraction / 16) / 4096 - 302.0.

R2 is the corrected code, because the raw count at -40 C still carries the
3 counts of bow that the curvature term adds back, and a gain word set from
it would leave the part worse than without the second point. The second
point is cold because a cold-chain tag spends its life between about -30
and +8 C. With the trims at 27 and -40 C that band lies between them, where
the two-point sigma is 0.05 to 0.07 C, and the extrapolated end is 85 C. A
second point at 85 C leaves 0.31 C of sigma at -40 C (design notes, section
13.3). Two points without the curvature term are not a mode, because the
gain word would then absorb the bow.

## 10 What was not simulated

The items below are not covered by any simulation behind this datasheet.

- Noise. The 0.077 C rms of section 5.5 is an estimate from a `.noise`
  analysis of the front end at tt and 27 C alone. The integrator amplifier,
  the comparator and the clocked switching are not in it.
- The undrawn blocks. lewt_integrator, lewt_comparator and lewt_power are
  schematics with estimated wire loads. The drawn cells are extracted with
  capacitance only, without wire resistance.
- 4096-cycle conversions on transistors at other points. They ran at the
  three CI corners at -40, 27 and 85 C only (run D10), and the 4096-cycle
  figures over the full grid run on the real-number model. The model's
  transfer charges and C_int are taken at the corner's own supply and
  carried to the other two supplies unchanged. q_run_start, vg_offset, gain,
  r_track and t_bit are taken at 27 C and the corner's supply and carried to
  every temperature and supply, cmp_offset is a default of zero, and
  start_bit is run with both outcomes (section 7).
- The transfer error between the three simulated temperatures.
- Mismatch at the other crossings. The mismatch samples run at tt, ss_cold
  and ff_hot, their sigma is taken at 1.8 V, and they hold the front end
  only (bias core, mirror bank and lewt_power). The integrator's and the comparator's mismatch enter
  no figure here.
- Gradients and package stress. The common-centroid arrangement of Q1 and
  Q8, the core mirror, the bank copies and R1 and R2 is shown by the layout,
  but a mismatch run does not model a gradient across the die.
- The trim itself. The trim word is computed from the simulated ratio at
  27 C and 1.8 V, and no error of the trim temperature is included. The
  trim modes of section 9 read noiseless DC ratios through an ideal
  modulator, one conversion a reading, and they were not run at the
  crossings or on transistor conversions.
- The routed logic together with the analog channel. The channel benches run
  the RTL of lewt_control through d_cosim.
