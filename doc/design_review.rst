=======================
LEWT design review log
=======================

1. Findings
===========

The plan was reviewed before design work.
Each finding was worked as a concrete failing case, and the plan was corrected
before any block was designed. A second reading of the plan added cases S1 and
S2, and a third reading, before the core was drawn, added R9 to R12. A
reading of the drawn core, the model and the later work added R13 to R24, of
which R14, R17 and R22 to R24 concern the design as built and are listed
here. R13, R15, R16 and R18 to R21 belong to the rotated bank and the redrawn
cells, which are not built yet. The table below lists every finding with the bench or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Comparator inputs swapped, so a 1 raised the integrator output further.
       From a +2 mV start every bit was 1 (+65 counts at tt, 27 C).
     - serious
     - bit is 1 when the integrator output is below vcm (inp = vcm, inn = out).
     - channel bench at every corner, and the start_offset row in
       signoff/lewt.toml (tt, 27 C, integrator started 20 mV above and below
       the threshold).
   * - R2
     - Loop amplifier offset and threshold-driven copy errors survive the
       one-point trim (0.77 C sigma at -40 C with ordinary sizes).
     - serious
     - Every loop voltage error budgeted at 0.58 C/mV and every copy at
       0.32 C per percent; long-L strong-inversion mirrors, 0.5 % copies.
     - frontend_dc mismatch rows (30 samples at tt).
   * - R3
     - The channel deck's operating point is taken with en low, so the DC
       ratio compared with the count was leakage.
     - serious
     - The ratio is read in the same deck from the bank's output devices over
       the last 10 us of WAKE, with no element added between blocks.
     - channel bench, which fails when either current is more than 20 % off
       its nominal value.
   * - R4
     - A timed start-up kick expires before a 1 ms ramp reaches the supply the
       core needs, and zero current is a valid DC solution.
     - serious
     - Static start-up gated by en that injects only while a replica of the
       core current is below about 10 % of its value.
     - startup bench (10 us and 1 ms ramps, every corner); frontend_dc fails
       any point whose currents are off their operating values.
   * - R5
     - The SR latch was never written while run was low and could rest at its
       midpoint with tens of uA of crowbar current.
     - serious
     - The latch is held cleared while runb is high, and both currents are
       steered to vcm while run is low.
     - powerdown bench and channel bench, which fail when bit is not within
       10 % of a rail.
   * - R6
     - rstb and runb had no driver in lewt_channel.
     - moderate
     - lewt_power buffers en, rst_int and run in the VDDA domain with their
       complements.
     - channel bench.
   * - R7
     - The kit draws XTI with IS, so pnp unit mismatch is not a pure gain
       error (0.22 C at -40 C with the W3p40L3p40 unit).
     - moderate
     - W3p40L3p40 units, 0.22 C carried in the budget.
     - frontend_dc mismatch rows.
   * - R8
     - The plan's ratio figures were about 6 % optimistic.
     - moderate
     - Figures restated from the kit's model.
     - frontend_dc, which prints mu at -40, 27 and 85 C.
   * - S1
     - Each corner trimmed at its own supply hides every supply-driven error.
       A part trimmed at 1.8 V and used at 1.62 V can read 3 C wrong while
       every row passes.
     - serious
     - frontend_dc trims once at 27 C and 1.8 V for each process corner, keeps
       that trim word for sweeps at 1.62, 1.8 and 1.98 V, and reports the
       largest error of the three.
     - frontend_dc inaccuracy rows.
   * - S2
     - A tag controller that holds start high until ready starts a second
       conversion at once, clears ready and never lets the macro power down.
     - serious
     - start is synchronous and accepted only on a low-to-high change while
       idle; ready holds until the next accepted start.
     - logic_bench (start held high past ready, start pulses during a
       conversion).
   * - R9
     - The modulator converts a ratio about 0.0018 above the DC ratio at tt
       and 27 C, and the difference moves with temperature, so it adds to the
       error after trim. No 128-cycle row can resolve it.
     - serious
     - The transfer bench measures the charge of each period for a 0, a 1
       and each transition at -40, 27 and 85 C. The project's row transfer
       holds the converted ratio's move from its 27 C value to 0.5 C. The
       first measurement missed at ff_hot (0.65 C), so the comparator's SR
       latch now changes on a delayed clock, which makes the two transition
       charges cancel (design notes, section 5).
     - transfer bench and row at every corner in signoff/lewt.toml, and the
       model bench with the rows model_balance (±0.05 count against the
       transistors' balance) and model_inaccuracy (3.0 C over 4096-cycle model
       conversions), met at every corner (design notes, section 8).
   * - R10
     - The channel deck read I_TEMP and I_VBE through device probes inside
       the bank. An extracted bank renumbers its devices, so every channel
       run would fail once the bank is drawn.
     - serious
     - The channel deck holds a bench copy of the power cell, bias core and
       mirror bank, wired as in frontend_dc with sense sources on the copy's
       own ports, and takes the DC ratio from it. Nothing is inserted
       between the channel's own blocks.
     - channel bench on the extracted cells (signoff run signoff/lewt.toml).
   * - R11
     - Split units of a series stack (mirror with its cascode) extract as
       separate stacks, which LVS does not merge. The six vcm copies have six
       mid nodes and cannot be one stack.
     - moderate
     - Each split mirror unit and its cascode unit share the group's mid
       node (s1 to s4, st, sv) on one strapped track, so the units are
       parallel and merge. The two-part long loads and the six vcm copies
       are drawn one to one.
     - lvs of signoff/lewt_bias_core.toml and signoff/lewt_mirror_bank.toml.
   * - R12
     - R1, R2 and RZ2 used res_high_po with W = 1 um, a width that the
       kit's Magic generators do not draw.
     - moderate
     - R1, R2 and RZ2 are res_high_po_1p41 with the same squares (L = 155.1
       and 141 um). frontend_dc at tt gave 0.60 C on the schematic after the
       change.
     - frontend_dc at every corner and lvs of signoff/lewt_bias_core.toml.
   * - R14
     - A typical part, bow -0.77 C at -40 C and -0.58 C at 85 C after the
       one-point trim. A gain word set from the raw count at 85 C sees the
       3.6 counts that the curvature term adds back and sets G near +1
       percent, so the part reads +0.58 C at 85 C and -0.70 C at -40 C. A
       curvature term that is always on moves a one-point part's -40 C
       reading by about 5 counts and breaks result = count - offset.
     - moderate
     - lewt_control computes result = C27 + (1 + G)(x + K x^2) with
       x = count - offset - C27, the K term behind the curvature input (low
       by default), and the procedure sets G from the corrected code at the
       second trim point, -40 C for the cold chain (design notes, section
       13). With the gain word zero and curvature low the result and its
       timing are those of the one-point logic.
     - logic_bench checks every result bit for bit against the equation,
       with the ends of x, G and the result, and the planted fault
       gain_rounding_dropped must fail it (trim_logic_bench in
       signoff/lewt_trim.toml). inaccuracy_curved,
       inaccuracy_two_point and the four mismatch_two_point rows in
       signoff/lewt.toml judge the errors through the logic's RTL at -40,
       -20, 0, 27, 60 and 85 C (run D11: 0.380 C and 0.236 C at ss_cold,
       sigma 0.269 C at 85 C at ss_cold; two of these rows are in
       signoff/pending). tests/test_trim.tcl holds a front end with exactly
       the bow that K removes and one with a 2 percent gain error.
   * - R17
     - The model's rows passed a model without transition charges: with
       q01 = q10 = 0 the 128-cycle count moved by one (agreement -1 of ±2)
       and the balance difference was -0.011 count (limit ±0.05).
     - serious
     - The model bench runs a second 128-cycle model whose latch follows the
       transistors' bits, and the rows model_trajectory (largest difference
       of out - vg over edges 2 to 128, at most 3.0 mV, set under the
       3.40 mV band that the first transistor runs left unresolved at tt;
       the band at tt is 0.73 mV wide since the wake-up fix, design notes
       11.5) and model_decisions
       (decisions that differ outside that band, none) judge it. Every
       4096-cycle model conversion runs with both start_bit outcomes
       (design notes, 8.5 to 8.8).
     - model_trajectory and model_decisions in signoff/lewt.toml at every
       corner: 1.481, 0.470 and 1.210 mV at tt, ss_cold and ff_hot, no
       differing decision (CI run of 2026-12-23). The planted fault
       transition_charges_dropped (q01 and q10 written as zero) must fail
       model_trajectory in signoff run, and it gave 28.72 to 31.41 mV there.
   * - R22
     - From the enable edge at -40 C and 1.98 V with high passives the ratio
       settled in 57.35 us at fs and 56.2 us at ss, against 50 us. Power-down
       held vbv at VSSA, and the slew-limited VBE amplifier raised it
       through twice the voltage at the high supply.
     - serious
     - lewt_power joins vbv (at VSSA) to vbp (at VDDA) through a
       transmission gate while the start-up injector's kick line is high, so
       the two lines share their charge at the enable edge and reach their
       operating range within about 1 us (design notes, section 11). The
       first attempt, vbv held at VDDA while off, reached 42.45 us and was
       not kept.
     - make crossings over the 50 combinations of process, supply,
       temperature and passives: worst 22.8 us (fs_m40_162_high,
       doc/crossings.md). crossing_wakeup in signoff/lewt_crossing.toml (at
       most 45 us at its six corners, the three slowest from before the fix
       among them) and the wakeup row at the CI corners: 10.4, 21.35 and
       12.3 us at tt, ss_cold and ff_hot.
   * - R23
     - The locked mismatch rows drew their 30 samples at tt alone, while the
       specification judges every row at its worst corner. With the same
       seeds at ss_cold the trimmed sigma at -40 C is 0.676 C against 0.7 C.
     - serious
     - The lock names tt, ss_cold and ff_hot for mismatch_m40 and
       mismatch_p85. A mismatch sample of frontend_dc sweeps only the eight
       DC points that its figures need, so the 60 added samples cost less
       than the 30 full sweeps did before (design notes, 10.3).
     - mismatch_m40 and mismatch_p85 in signoff/lewt.toml, 30 samples at
       each of the three corners: 0.650, 0.689 and 0.573 C at -40 C, and
       0.390, 0.419 and 0.395 C at 85 C, at tt, ss_cold and ff_hot (CI run
       of 2026-12-23; 0.626, 0.676 and 0.593 C and 0.505, 0.513 and 0.475 C
       before the transmission gate of R22 took the first draws of each seed).
   * - R24
     - 4096-cycle channel conversions at the deck's 20 ns trapezoidal step
       counted up to 17.8 above 4096 times the DC ratio, against a transfer
       row of 0.057 C and a model figure of 0.6 C.
     - serious
     - The excess was the simulator's: the 20 ns step moves the transition
       pair sum from -0.34 fC to -3.19 fC at tt and 27 C. The channel deck
       now runs at the 5 ns Gear step of the model's channel deck, and the
       project row departure holds the converted ratio to the DC ratio on
       that step (design notes, section 12).
     - JOBS=9 CYCLES=4096 make long-conversions of 2026-12-23
       (doc/long_conversions.md) at tt, ss_cold and ff_hot at -40, 27 and
       85 C at both steps: at 5 ns counts 1663 to 2460, -0.4 to +1.6 above
       4096 times the DC ratio, departures -0.13 to +1.27 counts; at 20 ns
       the counts of R24 within one count, up to +17.8. The model counts
       within one count and the transfer bench within 0.50 count of the
       5 ns conversions at all nine points (design notes, section 12.5).
       departure in signoff/lewt.toml, a residue-corrected 128-cycle run at
       each CI corner: +0.0995, +0.1302 and -0.0341 C against ±0.25 C
       (CI run of 2026-12-23).
