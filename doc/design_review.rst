Design review
=============

The plan of the filter was reviewed before any circuit was drawn, by reviewers who saw only the
specification, the locked limits and the plan. They worked concrete cases by hand and reported only
faults they could show. The table lists each fault with its failing case, its severity, the fix now in the design,
and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Four OTAs on n1 each closing their own common-mode loop: breaking one loop with three closed
       reads T/(1+3T), which never crosses 0 dB, so a 20 degree node loop looks safe.
     - serious
     - All OTAs on a node share one cmo and one cmi net, so each node has a single loop. lpf_core
       brings the pairs out and lpf_top ties them.
     - cmfb bench (row cmfb_phase_margin), one node broken at a time with the others closed, at
       codes 0000 and 1111 and loads 0 and 0.5 pF. tran prints cm_dev_mv.
   * - 2
     - The ideal-model comparison ran on lpf_top with kit banks and the 0.5 pF load, 6.8 dB off near
       the notch against a 0.1 dB limit.
     - serious
     - A separate ideal ladder with exact 200 uS transconductors and full-precision capacitors is
       compared with the RLC prototype less its 6.02 dB.
     - ideal bench (row model_ideal), met at 4.0e-10 dB (netlist/lpf_ideal.spice against
       netlist/lpf_rlc.spice).
   * - 3
     - The start-up figure compared the bias with itself: a leg that never releases, or a core stuck
       at zero in both runs, read 1.00. en was never toggled.
     - serious
     - The started run must carry at least 1 uA or the bench stops with an error. leak_pct reports
       the start-up leg current after start. Cases with en raised after the ramp and en toggled.
     - startup bench (row bias_startup and the own row bias_leak).
   * - 4
     - Headroom was sized at the fast hot corner, where 0.24 V more supply hides a four-device stack
       that needs 0.95 V to 1.08 V at 1.08 V and 105 C with bcs passives.
     - serious
     - Corner ss_1v08_105C is in the lock and every stack is sized there. The ff MOS crossing at
       1.08 V and 105 C runs outside CI.
     - every row at ss_1v08_105C, and the crossing runs recorded in the crossing record (make
       crossings).
   * - 5
     - A series switch between two MIMs loses its gate drive after start-up, so at ss_1v08_m40C code
       0010 acts as 0000 for 5 us to 20 us.
     - minor
     - The integrating banks switch each half to vss, so the switch source sits on vss. Only the
       small C2 bits keep a series switch, with pull-downs.
     - tran settle_us (own row settle, at most 10 us), ac at the trimmed code, bank bench.
   * - 6
     - A 500 kOhm rppd sense resistor carries 91 fF, so the bare sense pole sits near 6 MHz, and the
       sense pair alone used up the Gm Rout budget.
     - minor
     - The sense network is a flat capacitive divider with sense capacitors of at least ten times
       the node parasitic. The integrator budget is A of at least 100 at 10 MHz with all loads.
     - OTA block bench, make ota (gm_rout, phase_err_deg), cmfb bench, ac ripple.
   * - 7
     - nL swings 1.9 times the input near the edge, so L1 and L3 see 400 mVpp and their HD3 rises
       to about -39 dBc.
     - minor
     - The OTA linearity is budgeted at 400 mVpp as well (HD3 at most -40 dBc).
     - OTA block bench, make ota (hd3_400_dbc). The model two-tone sweep comes with the model.
   * - 8
     - A plain binary search may keep the far code: at a 7.57 MHz mid-code edge, code 1 gives
       10.51 MHz where code 2 gives 9.96 MHz.
     - minor
     - After the binary search, the codes on each side of 10 MHz are both measured and the nearer
       is kept. The residual is stated as 2.9 %.
     - ac bench at ss_1v08_m40C (row edge_trimmed), tests/trim.test (upper and lower code cases).
   * - 9
     - CI time was undercounted at about 190 CPU minutes for three corners.
     - minor
     - A short trim search, thd in one transient, a settle before the tran tones, minutes on every
       bench, and the full count in the plan.
     - CI wall time in each landing's log.

A second read of the plan raised one more case: that ngspice's reset redraws the kit's mismatch, so a
trim search with alterparam and reset would measure each code on other devices. It did not hold
here. In a hand run of the ac bench's deck for sample 1 at tt_1v20_27C (seed 1, schematic), the
output offset at mid-code read -3.01569 mV before and after an alterparam and reset. The trim search steps the code with alter
on the four trim-pin sources and never resets in any case. It then returns to mid-code and stops
with an error if the output offset moved by more than 20 uV, and every trimmed bench prints that
drift as trim_drift_uv (a few nV in the ten mismatch samples of the ac bench).

Review of the first transistor-level filter
-------------------------------------------

The first schematic filter was then reviewed from its netlists, testbenches and one whole sign-off
run, and one reviewer who had no part in the work read the plan of the corner work and worked cases
by hand. Findings 10 to 19 are theirs. The OTA was reworked for them: rppd source degeneration of the
quad, a wider folding stage, fixed sinks that track the folding sources, cross-coupled error
amplifier loads, and a vcm replica of the OTA's input stack.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - thd of -15.3 dBc at ss_1v08_m40C and -39.1 dBc at ff_1v32_105C, hidden by an OTA block
       bench that fed a fixed 20 uA and 0.6 V where lpf_bias gives 0.61 of typical current cold.
     - serious
     - The block bench takes every bias current and vcm from lpf_bias at the same corner. The quad
       is degenerated in rppd and the folding sources carry 7.5 unit currents, above the quad's
       peak current cold.
     - rows thd and thd_mismatch at every corner; OTA block bench hd3_200_dbc and hd3_400_dbc
       (signoff/ota.toml runs it on the extracted OTA).
   * - 11
     - The nL probe read a loop gain of -41 at DC at ff_1v32_105C, so the filter's common mode
       relied on one node's loop holding the others.
     - serious
     - Cross-coupled error amplifier loads give each node seven times more loop gain at DC with the
       same gain near crossover. Every probe reads a positive DC gain, which the cmfb bench prints
       for every case (loop_dc_NODE_CODE_LOAD).
     - row cmfb_phase_margin at every corner; tran cm_dev_mv; make crossings (cmfb at the three
       crossings).
   * - 12
     - Gm Rout of 86 and saturation margins of -22 mV and -72 mV at the hot corners;
       function_gain -0.99 dB at ss_1v08_105C.
     - serious
     - Longer, wider PMOS cascodes and a fold that leaves each stack its share of 1.08 V.
       function_gain at ss_1v08_105C is -0.41 dB now. Gm Rout and the hot saturation margin are
       still short at ss_1v08_105C, where 0.35 V is left for the two PMOS devices, so the rows stay
       open with their attempts in the design failure notes.
     - rows function_gain and ripple; own rows ota_gm_rout and ota_swing_gout in
       signoff/ota.toml; make ota (ota_sat sat_margin_mv, schematic).
   * - 13
     - vcm of 0.539 V at tt against the 0.6 V that the OTA was sized for, from a replica that
       copied neither the follower nor the shunt device.
     - minor
     - The replica is the quad device with its degeneration, the follower and the shunt at the
       same current density. vcm is 0.549 V to 0.630 V over the corners.
     - startup bench vcm_v; OTA block bench vcm_v and cm_offset_mv.
   * - 14
     - Test scratch files committed in tests/.
     - minor
     - Removed. Every test writes into a temporary folder outside the tree.
     - a clean ``git status`` after ``make test``.
   * - 15
     - A constant-gm quad is linear only up to its overdrive, 0.6 of typical at ff MOS, -40 C, wcs
       passives, against a 0.105 V node peak at 2 MHz.
     - serious
     - rppd source degeneration (455 Ohm, gm R near 0.1), so Gm still follows 1/R. The linear
       range (Gm within 5 %) is 0.22 V at that crossing, 2.1 times the node peak.
     - thd at every corner; OTA block bench at the crossing ff_1v08_m40C_wcs (make crossings).
   * - 16
     - Loop gain from output resistance feeds the node-to-node common-mode path, so more of it
       makes the probe read worse.
     - serious
     - Loop gain comes from the error amplifier (cross-coupled loads). The input-to-output common
       mode gain with the OTA's own loop closed is at most 0.016 on the schematic.
     - own row ota_cm_gain (at most 0.2) in signoff/ota.toml; cmfb at every corner and at the
       ff_1v08_105C_bcs crossing.
   * - 17
     - The OTA block bench read device probes, which the extracted netlist renumbers.
     - serious
     - benches/ota.sp probes only nets and zero-volt sources and judges headroom from Gm and
       output conductance at 100 mV of swing per wire. Device margins moved to benches/ota_sat.sp,
       which runs on the schematic only.
     - signoff/ota.toml (row ota_cmfb_phase_margin on the extracted OTA); make ota.
   * - 18
     - A bias-ratio fault planted inside lpf_ota would vanish once the extracted OTA is
       simulated.
     - serious
     - The fault halves lpf_bias's output mirrors, which stay schematic.
     - [[fault]] bias_ratio in signoff/lpf.toml, caught by edge_midcode, and [[fault]]
       bias_ratio_model, caught by the own row model_gm (147.2 uS at tt_1v20_27C against at least
       176.3 uS).
   * - 19
     - An excess-phase pole left in the ideal ladder errs by 14.8 dB near the notch.
     - minor
     - The ideal ladder sets excess phase to zero and shares its full-precision values with the
       RLC prototype.
     - ideal bench (row model_ideal), met at 4.0e-10 dB. With a 1 GHz pole left in the model
       OTAs it read 38.4 dB, and with capacitors rounded to four digits 1.11 dB (runs on scratch
       copies, not kept).

Review of the reworked OTA
--------------------------

The reworked OTA and its bias cell were then reviewed by a reader who had no part in the work,
from the specification, the plan, the locks and the schematics, with hand calculation and runs of
the schematic benches. Five faults were reported. None fails a locked row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The saturation check held the OTA's inputs at vcm. With 100 mV per input wire the FVF
       shunts MSN and MSP leave saturation by 68 mV to 141 mV over the corners, and no vcm at
       ss_1v08_105C keeps both the shunts and the PMOS output stack saturated.
     - serious
     - benches/ota_sat.sp swings the inputs too and lists every device. The shunts are left in
       triode under input swing, where the FVF loop still holds, and the linearity rows carry
       the effect. Four attempts on the quad and shunt sizes are recorded in the design failure
       notes, and none is kept. Open on the pending list (ota_input_headroom).
     - make ota (sat_in_margin_mv); thd and thd_mismatch; OTA block bench hd3_200_dbc and
       hd3_400_dbc.
   * - 21
     - Gm Rout is 77 at ss_1v08_105C and about 56 at the swing peak, and the sense pair alone
       caps it near 94 there.
     - minor
     - None. Four attempts are recorded in the design failure notes. The last, folding sources
       of 720 um by 2 um, gave 77.4, which shows that the sense pair sets the limit.
     - own rows ota_gm_rout and ota_swing_gout in signoff/ota.toml, open on the pending list;
       function_gain and ripple hold.
   * - 22
     - Gm times R moves -14.6 % at ss_1v08_105C against the 4 % budget, because the core's
       reference device is not a copy of the degenerated quad device.
     - minor
     - A core copying the quad device gave -13.2 %, and a 1.32 V supply at the same corner
       halves the loss, so most of it is the folding stage's headroom. Three attempts are
       recorded in the design failure notes, none is kept, and gm_tracking stays on the pending
       list. The trim covers it.
     - edge_midcode (8.28 MHz to 11.67 MHz) and edge_trimmed at every corner.
   * - 23
     - The noise budget assumed F of at most 10, and the OTA has 13.4 to 16.2.
     - minor
     - The noise row holds with 33 uVrms of margin (217 uVrms at ss_1v08_105C). The budget is
       stated with the measured F.
     - row noise at every corner; OTA block bench noise_f.
   * - 24
     - The ripple of 0.87 dB at ss_1v08_m40C exceeds the plan's 0.7 dB, from the OTAs' fixed
       capacitance against the banks at low codes, with one trim code in reserve.
     - minor
     - The fixed capacitors were cut so that the untrimmed window sits around 10 MHz, which moves
       ss_1v08_m40C to code 0100. The ripple is 0.94 dB there with the drawn OTA.
     - rows ripple and ripple_mismatch.

Review of the signed-off filter
-------------------------------

The signed-off filter was then read as netlists, layout and waveforms by two readers who had no
part in the work, one on the circuits and layout and one on the benches and the model, with runs
of single benches. The rows below are the findings that this revision answers. Findings 28, 29
and 31 are answered with the notch and the model's linearity in the next section. Findings 33,
34 and 36 to 38, 40 and 41 belong to the fifth-order mode and the variable-gain stage, and are
listed on the pending list until those are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - With the kit's mismatch models at ss_1v08_m40C the thd bench read -36.1, -37.0 and
       -41.4 dBc for samples 1 to 3, and CI ran the mismatch rows only at tt_1v20_27C.
     - serious
     - The mismatch rows run at ss_1v08_m40C as well. The HD2 came from the controlled sinks
       MMP and MMN: the OTAs put common-mode current at twice the tone on every node, the node
       loops hold only about 2 of loop gain at 4 MHz, and the sinks' gm mismatch turned the
       correction into a differential current. The sinks are four times the area now (32 um by
       1 um), and MD follows them.
     - rows thd_mismatch, edge_trimmed_mismatch, ripple_mismatch and attenuation_mismatch at
       tt_1v20_27C and ss_1v08_m40C; the failure note on the controlled sinks.
   * - 26
     - The drawn OTA's halves were not mirror images: ea coupled 12.5 fF to inn and 0.07 fF to
       inp, and the filter read HD2 of -52.5 dBc at ss_1v08_m40C without mismatch.
     - serious
     - The OTA is drawn as two mirrored halves with mirrored spines, and vss shields and the bias
       nets keep the inputs and cascode gates apart from the error amplifier's nets.
     - own row thd_hd2 (HD2 at most -65 dBc at every corner); `make balance`, which fails when
       any p and n signal net differ by 5 % or more in the merged extraction.
   * - 27
     - The quad was not common-centroid, the sense resistors were two adjacent snakes, and CFP
       and CFN sat 78 um apart.
     - minor
     - Each quad device is two units on a diagonal of a two-row arrangement, with dummies at the
       row ends and its degeneration resistor above it, and CFP and CFN sit side by side on the
       axis. The sense resistors are mirrored snakes but not interleaved, which stays on the
       pending list (sense_interleave).
     - signoff/ota.toml drc and lvs; the fault layout_floating_dummy; thd_mismatch.
   * - 30
     - The datasheet quoted the bias-ratio fault's best characterised Gm, not its worst.
     - minor
     - The datasheet gives the worst corner that the model bench could characterise with the
       fault in place.
     - datasheet, model section.
   * - 32
     - The trimmed response rose 0.45 to 0.73 dB above its 100 kHz gain, because the net phase
       error of the integrators was +0.21 to +0.44 degrees.
     - minor
     - The phase-lead capacitors feed the folding nodes (347 fF from each input to its same-sign
       folding node), so the phase lead survives in a gyrator.
     - own rows ripple_08 and ripple_08_mismatch (ripple at most 0.8 dB).
   * - 35
     - In a gyrator the phase-lead capacitors of the two OTAs cancel, so the ladder saw about
       3 degrees of bare excess phase, which the OTA block bench did not show.
     - serious
     - The net phase error is judged in a gyrator of two drawn OTAs (benches/gyrator.sp), and
       the capacitors were sized there on the drawn OTA.
     - own row ota_gyrator_phase in signoff/ota.toml (within 0.2 degrees either side at every
       corner).
   * - 39
     - An OTA turned off by its ibias alone is not off: its sinks and cmo diode stay on the live
       node's nets and its cascode gates float.
     - minor
     - lpf_ota has a power-down input en. Low, it grounds ibias and the NMOS cascode gates, lifts
       the PMOS gates, opens the cmo, cmi and sense paths, and leaves the mirrors' sources on
       open footers. Every OTA of the third-order ladder ties it high.
     - own rows ota_off_idd (at most 1 uA) and ota_off_gout (under 1 % of a running OTA's output
       conductance) in signoff/ota.toml, from benches/ota_off.sp.

Notch and model linearity
-------------------------

These findings came from the review of the signed-off filter (28, 29 and 31) and of the
symmetric OTA (42). The figures come from the ac bench and the model bench on the drawn OTA,
extracted into all eight places, and are listed per corner in the design failure notes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The model's one cubic, fitted to the block bench's HD3 at 200 mVpp, rose 12 dB per doubling
       of level where the OTA rose 7.4 dB, and the card held the common mode through a typed-in
       conductance. The model ladder read -54.9 dBc of THD where the transistors read -49.3 dBc at
       tt_1v20_27C.
     - serious
     - The card takes a cubic and a fifth-order term from the signed HD3 at 200 mVpp and 400 mVpp,
       the even-order common-mode current, the common-mode loop's gain, pole and lag, and Gm
       against input common mode with the outputs free. The model bench runs both ladders' THD at
       the trimmed code. The model reads within 0.05 dB at tt_1v20_27C and 0.64 dB at
       ss_1v08_105C, but 4.12 dB and 5.09 dB too linear at ss_1v08_m40C and ff_1v32_105C after
       three recorded attempts, where the OTA's own HD3 and its common-mode HD3 nearly cancel
       (``make model-card``, revision 6da0e6e).
     - own row model_thd (within 1.5 dB at every corner), pending at two corners with the
       attempts in the failure notes (model_linearity).
   * - 29
     - The trim absorbed the bank-weight slip, and no row held the trim's reach.
     - minor
     - The ac bench prints the edge at codes 0000 and 1111.
     - own rows trim_range_high (code 0000 at 10.5 MHz or above) and trim_range_low (code 1111 at
       9.5 MHz or below) at every corner. The fault bank_weight_range, aimed at trim_range_low,
       is a listed miss, because the code-1111 edge stays under 9.5 MHz with the slip. The slip
       is caught by notch_place (fault bank_weight_notch).
   * - 31
     - The notch lay only 2.5 to 4.4 dB under the stopband rebound, and attenuation_40db missed by
       0.4 dB at tt_1v20_27C.
     - serious
     - The common-mode capacitors on n1 and n3 had already deepened the notch to 17.7 to 18.7 dB.
       Once the notch was placed (finding 42) it reads 19.2 to 20.7 dB under the rebound, and the
       attenuation from 25 MHz is 40.6 to 41.2 dB. The 42 dB aimed at for the fifth-order clamps
       is out of reach inside the notch window by about 1.2 dB (doc/budget.rst).
     - own row notch_depth (at least 10 dB), attenuation_40db at every corner.
   * - 42
     - The notch lay at 3.01 to 3.08 times the trimmed edge against 2.69, because C2 had lost its
       fixed part while C1 carried the two input OTAs' 1.76 pF that n3 lacked. The 25 MHz point
       set the attenuation, 37.45 dB at ff_1v32_105C.
     - serious
     - The node capacitance is recounted as built in model/ladder.tcl. C1 has no fixed part, the
       n3 balance pair makes C3 equal to C1, and C2 and CL have new fixed parts. The notch reads
       2.630 to 2.753 times the edge over the corners, and the ripple rose to 0.62 to 0.71 dB.
     - own row notch_place (2.61 to 2.77 at every corner), attenuation_40db, ripple_08.

Common mode at twice the tone, convergence and bench cost
---------------------------------------------------------

These findings came from the review of the symmetric OTA (43 to 47), of the common-mode plan (48
to 53) and of its crossings (54). The fixes are described in the design failure notes, under
even-order cancellation, model bench run time and bench cost, with the runs that gave each
figure. The figures below come from the extracted OTA in all eight places.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - The fault bias_ratio_model gave no figure at ss_1v08_m40C, so it was not caught there.
     - serious
     - The faulted block bench had found its operating point, but ngspice's notes on standard
       error broke a figure line in the shared log. The model bench now keeps the notes apart
       and solves each block deck's operating point once by a power-up transient, then starts
       every analysis from it as nodesets. The faulted Gm reads 125.0 uS to 146.1 uS against
       at least 176.3 uS, and each faulted run takes about 45 s instead of up to 344 s.
     - fault bias_ratio_model on model_gm, caught at every corner.
   * - 44
     - Operating points of cold mismatch samples came from ngspice's transient fallback.
     - minor
     - The ac, thd, noise and power benches start from benches/nodeset.inc, the cmfb bench from
       the core's part of it and the gyrator bench from its own table, each written by
       benches/nodeset.tcl from a nominal operating point at ss_1v08_m40C. Every operating
       point then converges without gmin stepping. The tables are rewritten when the OTA
       changes.
     - no transient-fallback note in the lpf and ota runs of CI.
   * - 45
     - CI took 28.2 minutes and left no room for the fifth-order mode.
     - serious
     - The trim search reuses the edges it has swept, the thd transient settles for 1.5 us and
       steps at 2.5 ns, the tran and startup transients step at up to 10 ns and 50 ns, and the
       model_thd transient at 2 ns. Each change was compared on the worst cold mismatch sample
       (finding 52).
     - CI time per bench in the README.
   * - 46
     - The drawn OTA takes seven times its devices' area.
     - minor
     - Not done in this revision. The compact redraw comes after the specification stands, and
       the replica added here is drawn in the same mirrored style.
     - OTA area and balance, when the redraw is made.
   * - 47
     - THD with mismatch held by only 1 dB in another draw, because the quads' even-order
       current left tens of mV of common mode at 4 MHz on every node.
     - serious
     - Each OTA carries a half-size replica of the quad's output half on the shunt nodes, whose
       current a PMOS mirror returns to both folding nodes. The OTA's common-mode output current
       at 4 MHz falls from 1.6 to 3.3 uA per wire to 0.14 to 0.35 uA (89 % to 91 % cancelled),
       each node's common mode at 4 MHz to 6.7 mV at worst over the mismatch samples, and THD
       with mismatch to -53.9 dBc at worst (CI run of revision 060787c).
     - own rows ota_cm_current_2f, node_cm_2f, node_cm_2f_mismatch, thd_46dbc_mismatch and
       thd_hd2_mismatch (pending).
   * - 48
     - Holding the nodes' common mode with faster loops would not cut HD2, because the sinks
       would still carry the current.
     - serious
     - The current is cancelled at its source (finding 47), so the sinks carry about a tenth of
       it. The pair that returns it matches 2.8 times better than the sinks (gm error 0.98 %
       against 2.75 % cold). HD2 with mismatch still reads -54.57 dBc at worst (cold sample 2),
       because the mirror pair, the sinks' remaining share and the quad's own imbalance add.
     - ota_cm_current_2f, thd_hd2_mismatch (pending with its attempts).
   * - 49
     - Node loops with gain at 4 MHz could not keep 45 degrees.
     - serious
     - The loops keep their structure. The replica's current comes out of the folding
       sources, whose width fell from 360 um to 306 um, and the phase-lead capacitors were
       retuned for the added capacitance on fp and fn. The bias core's resistor is 18.7 um
       long, so Gm rises about 3 % against the replica's input capacitance, and the power reads
       4.88 mW at tt_1v20_27C. The integrators' phase error reads -0.229 degrees at
       ss_1v08_105C with the higher bias, outside its own row, which is pending.
     - cmfb_phase_margin, power, ota_gyrator_phase.
   * - 50
     - The CI budget left out the fifth-order section's cost in the third-order mode.
     - serious
     - The per-run costs were cut below the targets for today's ladder: a thd run takes about
       26 s and an ac run about 7 s under load.
     - CI time in the README.
   * - 51
     - Source stepping made an ac run four times slower.
     - minor
     - Operating points start from the nodeset tables (finding 44).
     - no stepping note in the ac and thd logs.
   * - 52
     - A 0.1 dB bound could not hold for HD2 near -93 dBc.
     - minor
     - The cheaper benches were compared on cold sample 10, the worst by THD and HD2. The method
       alone moved THD by 0.009 dB, HD2 by 0.004 dB, HD3 by 0.0004 dB, each node's common mode
       by under 0.03 mV and the edge by 0.03 %, with the same trim code. Against the earlier run,
       whose operating point came from the fallback, HD3 moved by 0.19 dB.
     - the comparison in the design failure notes (bench cost).
   * - 53
     - CI's ten cold samples were kinder than another draw.
     - minor
     - The result was run once on ten samples of another seed at ss_1v08_m40C, outside CI.
     - the recorded draw in the design failure notes.
   * - 54
     - The node loops held by 0.16 degrees at the crossing ss_1v08_m40C_bcs.
     - minor
     - The error amplifier's sense pair ME1 and ME2 is 2 um long instead of 1 um, which cuts the
       node loops' gain by about 3 dB without moving the sinks' range. The crossing reads 49.21
       degrees, and the four corners 52.16 degrees at worst (CI run of revision 060787c).
     - own row crossing_cmfb (at least 48 degrees) in signoff/crossing.toml.

Edge at the ends of its spread
------------------------------

This finding came from a crossing run with slow MOS and wcs passives hot, which no locked corner
or earlier crossing had.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 55
     - At ss_1v08_105C_wcs code 0000 gave 9.32 MHz and mid-code 6.60 MHz; the untrimmed edge
       spread 1.89 times to ff_1v32_m40C_bcs.
     - serious
     - Cascoded bias core, so Gm times R holds over supply, and smaller bank steps.
     - crossing_edge_trimmed and crossing_edge_midcode in signoff/crossing.toml.
