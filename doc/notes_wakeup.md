# Wake-up at the high supply

## 1 Failure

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

## 2 Cause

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

## 3 Attempts

### 3.1 vbv joined to vbp while off and while the injector runs

vbv was pulled up to VDDA in power-down, as vbp is, and a transmission gate
(L = 1 um, W = 0.42 um) joined it to vbp while en was low or the start-up
injector was on. At wake vbv then fell with vbp. The worst wake-up over the
50 crossing corners was 42.45 us (ss_p85_162_high), 27.45 us at
fs_m40_198_high. The injector now had to pull about twice the capacitance
down from VDDA, and at 1.62 V it took 23 us before it let go. This met the
45 us target with only 2.5 us to spare and was not kept.

### 3.2 vbv joined to vbp by charge sharing at wake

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

## 4 Fix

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

The channel's DC ratio is unchanged (I_TEMP 503.75 nA and I_VBE 482.54 nA
before and after). Its ones count moved by one, which is the quantization of
a 128-cycle conversion: over the three starts (on the threshold and 20 mV to
either side) the count error took the values -0.376 and 0.624 both before and
after, on different starts.

The three slowest crossings before the fix (fs_m40_198_high,
ss_m40_198_high and ss_p85_198_high) are corners of
signoff/lewt_crossing.toml, whose crossing_wakeup row holds the wake-up to
45 us at all six of its corners.
