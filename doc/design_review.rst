.. ===========================================================================
.. design_review.rst    Review findings of the guava-front plan
.. ===========================================================================

=========================
guava-front design review
=========================

1 Findings
==========

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second reading of the plan added four
cases. The table below gives each failing case, its severity, the fix and the
test or run that covers it. Severity is serious where a specification row
would fail and minor otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A follower driven straight from the common-gate drain subtracts the
       two signals and adds the common-gate channel noise.
     - serious
     - Inverting driver M4 with R_D between X and the follower gate, and the
       cancellation condition g_m2 = g_m3 A_D R_L G_in.
     - nc bench (rejection_db at 1 GHz, rejection_2g5_db), noise bench
   * - R2
     - Headroom binds at slow_hot, where every I R drop grows under the
       constant-gm bias and M1 fell into triode.
     - serious
     - M1 at moderate current density, X at least 0.45 V above RF_IN, VB1
       well below VDD, RF_OUT held up by a wide follower and the replica
       loop.
     - ac bench headroom table (op_*_v figures) at every corner, gain and
       s11 rows
   * - R3
     - The noise budget left out the (1 + R_S/R_B)^2 factor, and NF reached
       4.6 dB to 4.9 dB at slow_hot and 2.5 GHz.
     - serious
     - Budget recomputed per device from .noise, g_m2 near 70 mS, the bias
       noise filtered off M5's gate.
     - noise bench (nf_db and the six largest contributors at 1 GHz and
       2.5 GHz)
   * - R4
     - G_out left out the output conductances and the RF_OUT pole near
       4 GHz.
     - serious
     - Every output conductance counted, g_m3 kept low, M2 at high current
       density.
     - gain and flatness rows
   * - R5
     - Power-down leakage above 2 uA, made worse by long channels.
     - serious
     - Series headers and footer in the core, two series cuts in every bias
       branch, signal devices at L = 0.13 um.
     - pdown bench at fast_hot, read from the EN-low operating point
   * - R6
     - The follower current was the unregulated difference
       I2 + I_mix - I5.
     - serious
     - A 1/N replica of the output branch, closed by an amplifier on VBP
       that pins the replica node to a wide-swing mirror node at M3's
       current density, so I3 is set and M2 is mirrored at its own V_DS.
     - nc bench at every corner and over 20 mismatch samples, gain row,
       loop bench (phase margin and DC loop gain rows at every corner)
   * - R7
     - The X and Y poles set the cancellation bandwidth.
     - serious
     - R_L near 300 ohm and a small driver gate, R_D about 60 ohm.
     - nc bench (rejection_2g5_db), nf row
   * - R8
     - The wake-up budget counted one R C per node and missed 200 ns.
     - serious
     - SETTLE closes switches across R_GA, R_GX, R_GY and the VBP filter
       while EN is low and for SETTLE_CYCLES after it.
     - wake bench (ready and wake_gain rows) at every corner, and the seq
       bench's READY check with the model's wake-up time at the
       specification's 200 ns start-up limit
   * - R9
     - The board coupling capacitor was missing from the benches and the
       wake-up budget.
     - serious
     - Every bench drives RF_IN through 100 pF, the port table bounds C_C to
       100 pF to 300 pF.
     - every bench, and the wake bench at 300 pF (project row)
   * - R10
     - A short EN-low pulse let READY return while the bias restarted.
     - serious
     - en & rst_n clears both synchroniser flops, the counter, ready and
       settle, and the first flop's D is tied high.
     - seq bench (EN at 20 phases around each clock edge, EN-low pulses
       between and across edges, EN toggling with the clock stopped, reset
       in every state), planted fault sync_clear_reset_only caught by the
       seq_bench row
   * - C1
     - The startup row timed the 90% point against the same run's final
       current, so a reference that stays off passes at about 0 ns.
     - serious
     - The enabled current comes from an operating point with EN high, which
       is refused unless the reference's mirror gate n1 is above 0.2 V, and
       no start_ns is printed unless the run ends within 10% of it.
     - startup bench, its test cases startup_rl, startup_dead and
       startup_not_running
   * - C2
     - The wake_gain reference was the late gain of the same 700 ns run,
       which hides a slow tail.
     - serious
     - The final gain is also taken from an .ac run at the enabled operating
       point, and the larger error is reported.
     - wake bench
   * - C3
     - Wake-up was only run with 100 pF, while the port allows 300 pF.
     - serious
     - Project row that reruns the wake bench with C_C = 300 pF at every
       corner.
     - wake bench at cc = 300p
   * - C4
     - The power-down current was read before RF_IN discharged, which hid
       M1's leakage through the footer.
     - serious
     - The pdown transient starts at the EN-low operating point with the
       board capacitor in place.
     - pdown bench

2 Minor findings
================

The minor findings of the review were fixed in the plan, and the table gives
where each one stands in the design.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - finding
     - where it stands
   * - M2's Miller capacitance against the input budget
     - input capacitance near 0.7 pF at 2.5 GHz, s11 row at every corner
   * - R_L G_in follows the absolute rppd value
     - rejection floor checked by nc_mismatch
   * - synchroniser latency of one to two periods
     - READY at 220 ns to 240 ns, wake bench
   * - CI time and fault placement
     - faults aimed at short benches: startup_device at startup_en, about
       8 s a corner, driver_load_length at the ac bench, sync_clear_reset_only
       at the seq bench (about 4 s), ca_tab_one_via at the wiring bench
       (about 25 s)
   * - supply ramp with a dead start-up device
     - planted fault startup_device, caught by the startup_en row (see S3)
   * - READY undefined during the supply ramp
     - rst_n held low in the wake bench until VDD is up
   * - cubic terms of the model, since a DC sweep of RF_IN sees neither C_A
       nor the follower path
     - model bench: each stage's transfer curve around its bias point, swept
       through an offset source in its bias line with SETTLE high and RF_OUT
       held, fitted at degree 5 over +-30 mV, square and cubic terms in the
       model; iip3 row at every corner, and the transistor two-tone run at
       typ (make linearity) beside it in the datasheet
   * - the model woke instantly
     - model bench takes the wake-up time of each corner from the startup_en
       transient on the extracted core, and the model's bias envelope
       reaches 90% at that time
   * - the EN-fall transient through C_X
     - pdown read from the EN-low operating point
   * - a blocker in power-down
     - datasheet states power-down current with no input signal
   * - follower body effect
     - kept in G_out by simulation

3 Review of the first schematic and the layout plan
===================================================

The first schematic was read again and its benches were rerun at crossings
of the specification's ranges, and the layout plan was reviewed against the
landed netlists. The table gives the findings that the benches and their
measurements answer, with the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - At ss, 1.08 V, 85 C with bcs passives NF was 4.71 dB and gain
       12.10 dB, and at ff, 1.32 V, -40 C with wcs passives the rejection at
       1 GHz was 10.1 dB, because the follower current I3 was the difference
       of three mirrors at unequal ratios.
     - serious
     - Output-branch replica at exactly 1/12 in unit devices, and the replica
       node held at the level of MQ, a unit M3 finger fed from the
       reference, so I3 follows the constant-gm current (doc/notes, follower
       current). The rejection at 1 GHz is now 16.5 dB or more at the
       twelve crossings on the extracted core. NF at ss (4.84 dB), gain
       (11.46 dB and 11.57 dB) at the two hot, low-supply crossings with bcs
       passives, and S11 (-9.86 dB) at ff, 1.32 V, 85 C, wcs are not met and
       stand in the pending list.
     - make crossings (doc/crossings.md, extracted core); row nc_crossing
       at the two ff, wcs crossings in the lna_core configuration
   * - S2
     - Margins at the locked corners were near zero on wire loads of 5 fF to
       20 fF that a drawn core exceeds: flatness 2.99 dB, NF 4.48 dB, S11
       -10.64 dB, mu 1.017.
     - serious
     - The core was drawn and re-centred on its extraction. The driver is
       narrower (24 um) and degenerated by R_S4 with C_S4, whose
       zero near 3 GHz offsets the X pole; C_A is four units; the bypass
       switches at G2 and G4 are halved. On the extracted core flatness is
       at most 2.84 dB and mu at least 1.008, S11 is -10.03 dB at slow_hot,
       and NF at slow_hot is 4.65 dB, which misses the specification's
       4.5 dB and stands in the pending list with ten recorded attempts
       (doc/notes, input match against noise). The design targets of the
       plan (S11 -11 dB, NF 4.2 dB, mu 1.05) are not reached.
     - ac, noise and stab rows at every corner on the extracted core
   * - S3
     - With the start-up device removed the reference still starts on a
       100 ns and on a 10 us supply ramp, but stays at 0.59 mA instead of
       14.2 mA when EN rises with VDD up, so the startup row cannot tell a
       start-up circuit from none. startup.inc claimed a steered operating
       point that no node set provided.
     - serious
     - The startup_en bench starts from power-down with VDD up, drives EN
       and SETTLE through kit buffers and times EN to 90% of the enabled
       current, with no time unless the run ends at that current. The
       operating-point claim is replaced by a check of n1.
     - startup_en row at every corner (27.6 ns to 75.4 ns on the schematic),
       planted fault startup_device caught by it at every corner, test cases
       startup_en_*
   * - S4
     - VBP, the replica loop's output, runs 20 mV to 58 mV above ground at
       the slow corners, so a little more mismatch rails it and I3 is no
       longer set.
     - serious
     - Loop headroom printed at every corner and crossing. With the
       follower current set by MQ, VBP is 79 mV at slow_hot and 41 mV at ss,
       1.08 V, 85 C, bcs (operating point, the same on the extracted core),
       and the loop's DC gain there is 50.9 dB and 40.7 dB. VBP is still
       within 0.1 V of its limit at the slow, hot corners, which a wider M5
       would relieve at the cost of its noise.
     - ac bench headroom table (op_vbp_v, op_mng_vds_v and op_mfg_drop_v
       at every corner and crossing), MNG's saturation margin
       (op_mng_margin_v) from make devices
   * - S5
     - G2 follows RF_IN while RF_OUT swings about five times the input in
       antiphase, so coupling from G2 to RF_OUT appears six times at RF_IN.
     - serious
     - G2 is collected on the west end of the M2/M3 array and RF_OUT on the
       east end, with the VSS band between them in every row. The extracted
       coupling is 3.8 fF.
     - pex of the lna_core configuration (doc/floorplan.md, couplings)
   * - S6
     - The planned structure would fail DRC and LVS: an 80 um MIM plate,
       Magic's 30 um clamp on cap_cmim, C_A's plates reversed, 47 M2
       fingers that cannot fill VSS-ended strips.
     - serious
     - Every MIM above 30 um is an array of units (C_A four of 28.5 um,
       C_B1 eight and C_BP two of 28 um), C_S4 one unit of 30 um, C_A's top
       plate on RF_IN, M2 and M3 at 48 and 12 fingers of 4 um with dummies
       whose gate, source and drain are on VSS.
     - drc and lvs of the lna_core configuration
   * - S7
     - ac.sp read I3 from a device of lna_core by name, which an extracted
       core does not have, so ngspice stopped and the gain, flatness and S11
       rows had no value. The noise shares split into unnamed fingers.
     - serious
     - The headroom table reads node voltages and source currents only, and
       the device currents come from a schematic run (make devices). The
       noise shares group devices by kind and nets under their schematic
       names.
     - ac and noise benches on a stand-in extracted core (doc/notes,
       extracted device prints), test cases noise_contributors_fingers and
       noise_contributors_extracted

The minor findings of the same review, and the remaining items of the
layout plan, are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - finding
     - where it stands
   * - make failed on a project path with capitals, because ngspice
       lowercases the d_cosim image path
     - The image is copied into each run folder and named there by its bare
       file name. make and the wake bench at typ ran from a clone in
       /tmp/Path_Case/guava, with READY at 220.4 ns.
   * - the wake transient's CPU time grows with the extracted core
     - Measured before the whole run: 129 s to 159 s of CPU for each wake
       transient on the extracted core (three at a time on 8 cores),
       against about 50 s on the schematic, so the eleven wake runs of the
       sign-off take about 27 minutes of CPU. No wake run was cut: a
       clean .ci/run took 45 minutes of CPU in all (8 min 12 s on 8
       cores) with the model bench, the sequencer benches and flow and
       three faults.
   * - kit mismatch has no position, and the replica's small devices
       matched poorly
     - The replica is built from unit devices (MO2 four, MO3 one and MO5
       two fingers of the core's devices, twelve mixer resistors in
       series), and MQ is a 3 um finger at M3's length. The nc_mismatch and
       nc_extracted rows judge the whole over 20 samples. The centroid is
       shown by the layout script and picture, which no check can judge.
   * - capacitance-only extraction misses wire resistance
     - The first answer, a strap solver of the project's own, missed most
       of the wiring (finding L1 below). The wiring bench of the lna_core
       configuration now reads every budgeted path from Magic's resistance
       extraction with the kit's deck, and make rc-record runs the benches
       on the core extracted with resistance (section 4).
   * - extracted MOS lines with as=0
     - Read in the extracted netlist: every signal device carries as, ad,
       ps and pd. Three of the four dummies extract with as=0, and all
       their terminals are on VSS.
   * - trimmed sizes off the drawing grid
     - Every size is on the 5 nm grid (MP1 48.207 um became 48.2 um), and
       the replica's trims are replaced by unit ratios, judged over
       mismatch by nc_mismatch and nc_extracted.
   * - RF_OUT's DC level over the corners
     - The port table in the README gives it from the ac bench's headroom
       table on the extracted core.

4 Review of the drawn core, the model and the logic
===================================================

The landed project was cloned and run again, the layout script was read and
the GDS measured, the model, the sequencer benches, the flow and the faults
were read and run once each, and the drawn core was simulated with
resistance extracted as well, which the sign-off does not do. The table
gives each finding with the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - With resistance extracted the first drawn core missed every signal
       row at every corner (NF 5.8 dB to 7.6 dB, gain 10.9 dB to 11.7 dB,
       rejection 7.6 dB to 13.5 dB, S11 -8.9 dB at slow_hot), while the
       capacitance-only sign-off met all but NF at slow_hot.
     - serious
     - Core redrawn by stage with local wiring and TopMetal1 supply straps,
       wiring budgets and a current-density rule held by the wiring bench,
       and the benches recorded on the core extracted with resistance.
     - wiring bench and its rows in the lna_core configuration; make
       rc-record (doc/rc-extracted.md), whose NF target and three rows lost
       with resistance stand in the pending list
   * - L2
     - About 49 ohm in series with C_A, whose noise reaches the output
       through M2's path uncancelled.
     - serious
     - C_A under M1 and the array, its top plate on a TopMetal1 tab from
       M1's source plate, its bottom plate on Metal5 under the G2 line,
       M2's gate line fed from both ends.
     - wiring_rf_in_m2_gate (1.5 ohm), planted fault ca_tab_one_via
   * - L3
     - Supplies on one 2 um Metal3 track each at the east edge, the HF and
       RF_OUT lanes at four to five times the house rule, two Via3 cuts
       carrying 3.8 mA each.
     - serious
     - VDD and VSS on TopMetal1 straps over the stages with the ports on
       them, the follower supply against the array's HF side, via arrays on
       every DC path.
     - wiring_vdd_hf, wiring_m2_source, wiring_rf_out and wiring_density
       (vdd_hf, m2_source and density pending, held at the devices' strips)
   * - L4
     - MFB 276 um from R_B, about 94 ohm in R_B's return.
     - serious
     - MFB beside R_B in the input stage.
     - wiring_rb_return (8.33 ohm against 2 ohm, pending: R_B's head
       contacts and MFB's strips hold 6.2 ohm of it)
   * - L5
     - The script had become a router over 22 global tracks, and the planted
       layout fault was a missing via that LVS always catches.
     - serious
     - Placement by stage with no global channel; the layout fault is now
       C_A's top-plate tab on one TopVia1 cut, which LVS cannot see.
     - fault ca_tab_one_via, failing wiring_rf_in_m2_gate
   * - V1
     - The model woke only when an input changed, so with a quiet RF_IN it
       never reached its operating point.
     - serious
     - The model updates itself every nanosecond while awake.
     - model bench (wake_ns against the transistor wake-up time), test case
       model_step_quiet_wake
   * - V2
     - The circuit fault that must move the model was judged on the
       transistors only.
     - serious
     - Project row model_gain_1ghz (model gain at 1 GHz at least 12 dB at
       every corner), and the driver-load slip aimed at it as a second
       fault.
     - fault driver_load_length_model
   * - V3
     - The reset test's time-zero cases passed by the simulator's process
       order.
     - serious
     - Reset cases asserted by an edge after time zero, and cases with en
       and rst_n set by their declarations, and the port table states what
       the sequencer needs at power-up.
     - seq bench (seq.unknowns), reset test cases
   * - V4
     - Most sequencer checks were repeat samples on a 1 ns grid, and the
       READY bench ran the model with default parameters without judging
       READY.
     - serious
     - Checks counted by edges and timing windows; the model bench runs
       guava_seq around the model with the corner's fitted parameters and
       judges READY against 300 ns.
     - seq.failures; model_ready and model_ready_gain at every corner
   * - V5
     - The model's IIP3 was 2.8 dB optimistic at slow_hot against a
       transistor two-tone run.
     - minor
     - The model also carries M2's current as a function of its gate and
       RF_OUT, the curvature of the rest of the output node and of the input
       current, and the board capacitor. Within 1 dB of the transistors at
       every corner (0.89 dB at slow_hot, -0.73 dB at fast_cold).
     - make linearity at the five corners (doc/plots/linearity.md) beside
       the model bench's iip3_dbm in the datasheet

The minor findings of the same review are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - finding
     - where it stands
   * - M3's islands gave 8:4 source to drain edges, dummies stood only at
       the row ends, and no guard ring surrounded M1 or the array
     - M3's islands mirrored in the two rows, dummies at the ends of every
       row, p+ rings around M1 and the array, and taps beside the
       resistors and capacitors (doc/floorplan.md)
   * - C_BP's substrate plate was on P5
     - C_BP's bottom plate is on VDD in the schematic and the layout
   * - the layout picture showed no device region
     - doc/lna_core_layout.png frames and numbers each region, with a key
       and a legend of the layers
   * - the model powered down below 1.08 V
     - brown-out level at 1.0 V, test cases at 1.079 V and 0.99 V
   * - with SETTLE low the model's couplings passed DC
     - couplings are high-passes through their gate resistors, test cases
       with a DC step on each coupled input
   * - the model's gain was compared at 1 GHz only
     - model_gain_low and model_gain_high rows at 0.3 GHz and 2.5 GHz, at
       most 0.5 dB at every corner
   * - the EN-low operating point converged only through ngspice's
       transient fallback
     - clamps of 1 um (CLD, CLB in lna_core, MZO, MZD, MZB in lna_bias) give
       every node a DC path with EN low, at 0.72 uA at fast_hot, and
       startup_en runs without a shunt. The point converges on the
       schematic and at the twelve crossings, but at slow_cold on the drawn
       core ngspice still takes its transient fallback, which stands in the
       pending list (doc/notes, floating nodes in power-down)
   * - the flow's report reader set apart any rule whose description
       mentioned density
     - a named list of 15 chip-level density rules, test cases
       flow_density_listed and flow_density_unlisted
   * - with en low from power-up, a falling rst_n gave the clear no edge,
       so ready and settle stayed unknown in RTL until a clock edge
     - the clear is an always_comb, evaluated at time zero after the flops
       wait; twelve reset cases set en and rst_n by declaration, test case
       seq_clear_assign
   * - at tt, 1.08 V, 85 C the gain (11.95 dB) and NF (4.61 dB) missed
     - driver current raised, M4 as eight fingers; corner held in
       signoff/lna_core.toml (gain_tt_hot_lv, nf_tt_hot_lv)
   * - two pairs of wide lines, on Metal2 over M1's gate strap and on
       Metal3 beside R_S4's VSS head, stood 0.215 um and 0.21 um apart,
       under the 0.24 um of M2.e and M3.e, which the kit's deck does not
       report where both lines are wide
     - 0.24 um at both; read with shielding off, no pair under the
       wide-line space rules on Metal1 to Metal5 (doc/notes, space beside
       wide Metal2 and Metal3 lines)
