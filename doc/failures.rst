Design failures
===============

Each note gives what failed, its cause and the fix now in the design. Figures come from the
schematic unless a note names the drawn OTA (extracted with capacitance only, fingers merged): the
OTA notes from benches/ota.sp, the bias notes from benches/startup.sp, the bank notes from
benches/bank.sp, the filter notes from the ac bench and the common-mode notes from
benches/cmfb.sp or from one OTA biased by lpf_bias, each at the corner named.

Unit OTA
--------

PMOS drain and source swapped
   The generated schematic placed the kit's PMOS symbol with its drain at the top, where the symbol
   has it at the bottom. Reading the netlist line by line caught it, and the pin map was corrected.

NMOS mirrors copied 1.2 times
   The bias mirrors from ibias copied 1.19 to 1.25 times even at L = 4 um, because of DIBL at the
   diode's low drain voltage. MB1 was first made narrower than its diode, which held the ratio
   at tt only. MB1 is as wide as its diode now and cascoded on vcm (0.95 to 1.05 over the corners).

Wide PMOS fingers gave half the current
   A 184 um PMOS in 8 fingers carried half its expected current, because the model clamps the
   finger width above about 10 um without a warning. Every finger is 10 um or less.

HD3 of -18 dBc at 400 mVpp
   The input devices' peak current (71 uA) exceeded the folding current, so the cascode cut off and
   the folding node collapsed. The folding sources carry 7.5 unit currents now (141 uA at tt).

Gm Rout of 95
   sg13_lv NMOS output resistance barely grows with L (gm ro of 15 to 39 at 0.25 V). The NMOS
   cascodes are regulated by a one-transistor booster now.

PMOS cascode booster
   A booster on the PMOS cascode put the folding node at 0.77 V with a source-gate drop of 0.43 V,
   which pushed the cascode into triode. The cascode gate comes from a wide-swing replica bias.

No common-mode range at ss_1v08_105C
   The fixed output sinks took 85 % of the branch current, so the CMFB had no range left and its
   loop gain fell to 1 dB. The sinks that cmi controls carry their balance current (ibias), about
   a fifth of the branch at every corner.

Excess phase of 1.1 to 1.6 degrees
   The wide PMOS devices load the folding node. An 82 fF phase-lead capacitor from each input to its
   same-sign output cancels the lag, and the net phase error is -0.34 to -0.04 degrees.

Quad expanded cold with the real bias
   Fed from lpf_bias, the block bench read HD3 of -44.3 dBc at 200 mVpp and -29.4 dBc at
   400 mVpp at ss_1v08_m40C. At 0.61 of its typical current the quad sits near weak inversion,
   where its Gm rose 6 % at 0.1 V of input. A 455 Ohm rppd in each quad source (gm R near 0.1)
   cancels the expansion, and Gm stays within 5 % up to 0.2 V at the ff, -40 C, wcs crossing.

Folding current short of the quad peak cold
   With the degenerated quad the output still clipped at 0.18 V of input at ss_1v08_m40C, where
   the folding sources carried 6 times the quad current. They carry 7.5 unit currents now.

Common mode 100 mV under vcm in the filter cold
   thd was -29.3 dBc at ss_1v08_m40C while the block bench read HD3 of -69 dBc, because every
   node's common mode sat 100 mV under vcm with 40 mV at 4 MHz on top. The fixed sinks drifted
   against the folding sources over the corners (MKP in 10 um fingers against 8 um in MNK, MP2 at
   0.8 V of Vsd against 0.11 V in MSRP), so MMP had to carry 0.6 to 1.3 times its balance current.
   MB1 is cascoded on vcm, MP2 sees the Vsd of MSRP through MP2C, and the mirror fingers match.

Common mode 43 mV over vcm in the filter hot
   With MKP at 160 um, thd was -41.3 dBc at ff_1v32_105C, where a free OTA's output common mode
   sat 43 mV over vcm (-22 mV at ss_1v08_m40C), which squeezes the quad followers. MKP is 162 um
   now, which centres the offset between -30 mV cold and +30 mV hot and gives -45.4 dBc there.

Ripple near 1.1 dB after the OTA grew
   The new OTA brings 214 fF of input and 854 fF of output capacitance at tt (70 fF and 715 fF
   before), which raised the ripple to 1.12 dB at ss_1v08_m40C. A larger phase-lead capacitor changed
   nothing, and a larger n3 balance capacitor made it worse. The n3 balance pair is 10 um now
   (150 fF each), which gives 0.87 dB.

Excess phase of 1.3 degrees after the folding stage was widened
   The 360 um folding sources and the wider cascodes load the folding node. The phase-lead capacitors
   are 180 fF now.

Gm Rout and output headroom short at ss_1v08_105C
   The drawn OTA reads Gm Rout of 75 at ss_1v08_105C against the plan's 100, and its output
   conductance rises 1.36 times with 100 mV of output swing per wire, where the PMOS cascode MCP
   leaves saturation (-18 mV on the schematic). With vcm at 0.63 V and 1.08 V of supply, 0.35 V
   is left for the folding source and its cascode, and the sense pair alone (455 kOhm per wire at
   bcs) caps Gm Rout near 94 even with an ideal NMOS side. Attempts, each at ss_1v08_105C on the
   schematic: cascodes of 160 um by 0.3 um gave 68; 240 um by 0.45 um gave 78.7; sweeps of MPR1,
   which sets the folding source's drain voltage, traded the gain of one device for the headroom
   of the other; 1 MOhm sense resistors gave 125 but broke the filter's operating point (see the
   common-mode notes), and 750 kOhm and two 500 kOhm halves in series failed the same way. The
   rows ota_gm_rout and ota_swing_gout stay open. Folding sources of 720 um by 2 um, for twice
   their output resistance at the same saturation voltage, gave 77.4 and a conductance rise of
   1.35 (77.0 and 1.37 before, schematic), which confirms that the sense pair sets the limit.
   Sense resistors of rhigh at 247 um (730 kOhm at tt_1v20_27C, and near the rppd's 457 kOhm at
   ss_1v08_105C because of rhigh's temperature coefficient) gave 80.3 there and 152 at
   tt_1v20_27C, but every operating point of the filter at tt_1v20_27C then failed gmin stepping
   and fell back to source stepping, which made the ac bench there take 128 s against 28 s. At 200 um they
   gave 73.1. Neither is kept.

Input stack short of headroom with 100 mV of input swing
   With 100 mV per input wire at ss_1v08_105C the FVF shunt MSN or MSP leaves saturation by
   123 mV (ota_sat sat_in_margin_mv, schematic, vcm 0.63 V). The quad device sets the shunt's
   drain (sn at 0.17 V at rest) and the shunt sets the follower's drain (xn at 0.55 V), so a
   smaller quad gate-source voltage helps the shunt and costs the follower, and the two margins
   share one sum. Attempts, each at ss_1v08_105C on the schematic: shunts of 32 um gave -93 mV,
   with xn 87 mV lower; a quad of 18 um in two fingers gave -57 mV (follower MQD -57 mV, shunt
   MSP -48 mV), but Gm rose to 247 uS and the phase error to +0.74 degrees; the same quad with
   1.1 kOhm of degeneration brought Gm back to 217 uS at tt_1v20_27C and gave -61 mV, but HD3 at
   tt_1v20_27C fell to -45.5 dBc, because the degeneration then passes the point where it cancels the quad's
   expansion; a quad of 27 um with 16 um shunts gave -107 mV. The design keeps the 9 um quad and
   8 um shunts, and ota_input_headroom stays open with -123 mV. The shunts work in triode only at
   the signal peaks, where the FVF loop still holds, and thd, thd_mismatch and the block bench's
   HD3 carry the effect.

Integrator phase error of +1.6 to +2.3 degrees in a gyrator
   Two OTAs as a gyrator (benches/gyrator.sp) read a net phase error of +1.91 degrees at
   tt_1v20_27C, +2.26 at ss_1v08_m40C, +1.64 at ss_1v08_105C and +1.69 at ff_1v32_105C, where
   the block bench read -0.19 to +0.09 (schematic). The phase-lead capacitors from each input to its same-sign output
   join each wire of one node to both wires of the other in a gyrator, so they cancel
   differentially and only load the nodes. They run from each input to its same-sign folding
   node now (inp to fp, inn to fn), where the cascode passes their current on and the output
   voltage does not couple back. At 216 fF the gyrator read +0.12 to +0.35 degrees, and at
   246 fF (12.8 um) it reads -0.11 to +0.12 degrees with the power-down switches in place. The trimmed ripple fell from 0.74 dB to
   0.36 dB at tt_1v20_27C and is 0.34 dB to 0.37 dB at the four corners (ac bench, schematic).

Output capacitance held by the sense node
   The OTA brings 0.82 pF to 0.93 pF to its output node (cout_ff), 0.6 pF of it from the 1.2 pF
   sense capacitors. Moving the phase-lead capacitors off the outputs took 0.11 pF away (0.74 pF
   to 0.83 pF now, with the power-down switches of the sense resistors). The sense capacitors cannot shrink with rppd sense resistors, because the
   sense node carries 111 fF to 116 fF, most of it the ends of the two 973 um resistors, so
   1.2 pF is already at ten times its parasitic. Sense resistors of rhigh at 247 um put 42 fF to
   48 fF on the sense node, and with 0.9 pF sense capacitors the output capacitance was
   0.57 pF to 0.63 pF with the common-mode margins unchanged (cmfb 66.5 degrees at
   ss_1v08_m40C), but the filter's operating point then needed source stepping at tt_1v20_27C
   (see the Gm Rout note). The rppd network is kept.

Gm R tracking of -14.4 % at ss_1v08_105C
   The OTA's Gm times the rppd resistance reads 540 kOhm uS at tt_1v20_27C, -4.6 % at
   ss_1v08_m40C, -14.4 % at ss_1v08_105C and -2.4 % at ff_1v32_105C (ota bench gm_us, schematic,
   against a 10 um rppd resistor at each corner), where the plan allows 4 %. Raising the supply to
   1.32 V at ss, 105 C lifts Gm from 192 uS to 208 uS, so about half of the loss is the 1.08 V
   headroom of the folding stage and the rest the quad's departure from the core's reference
   device. Attempts, each read at ss_1v08_105C against tt_1v20_27C on the schematic: 32 um shunts
   gave -13.6 %; the 18 um quad with 1.1 kOhm of degeneration gave -11.5 %, with HD3 at -45.5
   dBc at tt_1v20_27C; a core whose reference devices copy the quad device with its
   degeneration (9 um by 2 um, the 4-times device as four copies) gave -13.2 % with the output
   margin at -34 mV. None is kept, and gm_tracking stays open with -14.4 %. The mid-code edge
   stays inside its 7 MHz to 13 MHz row (8.28 MHz to 11.67 MHz with the drawn OTA), and the
   trim takes the rest.

Stopped OTA loaded its outputs through the sense resistors
   With the power-down switches first placed between the sense resistors and the sense node, a
   stopped OTA still added 53 % to 55 % of a running OTA's output conductance at 10 MHz
   (benches/ota_off.sp, schematic, tt_1v20_27C and ff_1v32_105C). Each 500 kOhm rppd resistor is
   a distributed RC line, and with its far end open its body capacitance still draws a real
   current through the resistance. The transmission gates sit between each output and its sense
   resistor now (9 um NMOS and 12 um PMOS, 8.3 kOhm at ss_1v08_m40C, under 2 % of the resistor).

Stopped OTA leaked 9 uA hot
   At ff_1v32_105C a stopped OTA drew 9.0 uA from its supply. The long sg13_lv NMOS mirrors
   (MB1, MB2, MET at 4 um, MKP and MKN at 2 um) have thresholds near 0.2 V and conduct about
   1.5 uA each at zero gate voltage hot, fed by the pull-ups on pb and vbpc and by the error
   amplifier's load MLA, which MO copied 2.25 times into MD. The mirror sources now sit on short
   NMOS footers (MFT, MFT0, MFK at 0.13 um, whose threshold is near 0.5 V), which open when en is
   low, and MZEA and MZEB lift the error amplifier's loads. Two bypasses had to go before the
   footers worked: the grounded ibias took MB1, MB2 and MET's leakage back through the diode MB0,
   so MB0 has a footer of its own (one finger against three, for the same drop), and a pull-down
   on nk took the sink leakage back through the diode MNK, so it was removed. Attempts at
   ff_1v32_105C on the schematic: footers alone gave 1.20 uA, with the error amplifier's loads
   lifted 0.82 uA, with the pull-ups on dp and dn below 1.29 uA, and with both bypasses closed
   0.51 uA (0.50 uA on the drawn OTA).

Stopped OTA's NMOS cascodes leaked from the outputs
   With its gates grounded, the NMOS cascode MNCP still carried 1 uA from the live output at
   ff_1v32_105C, and its drain-induced barrier lowering gave 10.3 % of a running OTA's output
   conductance. A footer under the sinks brought it to 3.4 % (60 um) and 2.7 % (30 um), and 4 times
   stronger gate pulls changed nothing. MZDP and MZDN now lift dp and dn to vdd, so the cascode's
   source sits above its drain and the output sees only the PMOS cascode: 0.44 % on the drawn OTA
   (ota_off bench, ff_1v32_105C). The footer's drop against MD, which MMP mirrors, put 23.5 mV of
   output common-mode offset on a free OTA at ss_1v08_105C with a 16 um footer (schematic).

Common-mode probe read a positive loop with MD on the sink footer
   With MD moved onto the sink footer to match MMP, the cmfb bench read DC loop gains of -89 to
   -111 on every node at tt_1v20_27C. MD's current then reached every sink through the footer's
   resistance, a second common-mode path that does not pass the cmi break and that feeds back with
   the wrong sign. MD is on vss again, and the footer is 48 um wide so that its 4 mV barely moves
   the balance: the free OTA's offset is 9.0 mV at ss_1v08_105C (schematic).

Common-mode loops
-----------------

Loop gain of -41 on nL at ff_1v32_105C
   The common mode at an OTA's inputs reaches its outputs inverted, with a gain of about 23 when
   its own loop is open at ff_1v32_105C. The path from nL through n1 or n3 and back is then
   regenerative, and with 22 dB and 17 dB of loop gain on n1 and n3 it came to about 4 by hand,
   so the nL probe read a negative loop gain. The error amplifier loads now have cross devices MXA
   and MXB, which give 7 times the diode-load gain at DC and the same gain above 2 MHz. Every node
   now reads a positive loop gain, from 72 (n3) to 1188 (nL), with at least 59.0 degrees of margin.

Node loop margin of 42.8 degrees with the mirrored OTA
   With the mirrored layout, the larger controlled sinks and the power-down switches, the cmfb
   bench read 42.8 degrees at ss_1v08_m40C and 44.4 degrees at tt_1v20_27C, on n1 at code 0000
   (the schematic read 65.6 degrees). At code 0000 the banks add no common-mode capacitance, so
   the loop of the four OTAs on n1 crosses over fastest, and the drawn wiring adds lag inside the
   OTA. Wider switches in the cmo and cmi paths gave 44.4 degrees, and 0.5 pF per wire on n1 with
   0.25 pF on nL gave 45.9 degrees. 1 pF of cap_cmim from each wire of n1 and n3 to vss gives
   48.5 degrees at ss_1v08_m40C and 50.3 degrees at ff_1v32_105C (cmfb bench, drawn OTA). The
   capacitors add the same differential load to both end nodes, so C1 and C3 stay equal, and
   the trim takes the 3 % lower mid-code edge.

Error amplifier unbalanced hot
   The controlled sinks need 1.1 to 1.4 times the tail current, while a balanced pair gave 1.0, so
   ME1 ran at 21 uA against 12 uA in ME2 at ff_1v32_105C. The output common mode sat 52 mV to
   63 mV above vcm at ss_1v08_105C and ff_1v32_105C. MO is 1.29 times the ME1 current now, and the
   offset is -2 mV to +7 mV at the four corners.

Controlled sinks at the edge of saturation
   At ff_1v32_105C the 8 um controlled sinks had a drain voltage of 0.204 V against a saturation
   voltage of 0.203 V, because the boosters set their drains. They are 16 um now, with 29 mV of
   margin there.

HD2 with mismatch at ss_1v08_m40C from the controlled sinks
   With the kit's mismatch models the thd bench read -42.05, -45.35 and -45.66 dBc for samples 1 to
   3 on the schematic (HD2 -43.2, -47.6 and -46.9 dBc, HD3 -48.4 to -51.8 dBc), against -50.0 dBc
   without mismatch. The drawn OTA read -36.1, -37.0 and -41.4 dBc, because its own unmirrored
   wiring adds to the same HD2 (design review finding 26). Each half of the quad draws a current
   whose square-law part is even in the input, so every OTA puts a common-mode current at 4 MHz on
   its outputs, and the node loops have a loop gain near 2 there (the block bench's loop crosses
   unity at 9.1 MHz). In sample 1 the nodes carried 55 mV (n1), 40 mV (nL) and 46 mV (n3) of common
   mode at 4 MHz, and cmi about 17 mV. The controlled sinks MMP and MMN carry the loop's correction,
   and at 16u/0.5u (8 um2, gm/Id of 27 /V cold) their threshold mismatch gives them gm about 5 %
   apart, so part of that correction flows differentially. Diagnostic runs of sample 1 (code 0101,
   schematic) located it. Ideal common-mode clamps of 10 mS per wire at n1, nL and n3 gave HD2 -63.0
   dBc and HD3 -59.9 dBc at the output. With mismatch left out of the input stage of every OTA
   (quad, followers, shunts, degeneration) HD2 read -39.2 dBc, out of the PMOS folding sources and
   cascodes -49.9 dBc, and out of MMP and MMN alone -63.0 dBc. The quad's cubic under an input
   offset cannot give it (HD2/HD3 is 6 Vos/A, 0.2 for 3 mV at 100 mV peak). MMP and MMN are 32u/1u
   now, four times the area at the same W/L, with MD at 16u/1u to keep its half. Sample 1 reads HD2
   -48.3 dBc and HD3 -47.7 dBc, the cmfb bench still reads 57.1 degrees at ss_1v08_m40C, and the
   sinks keep 40 mV of drain margin at ff_1v32_105C. Attempts on sample 1: 16u/1u (16 um2 at half
   the W/L) gave HD2 -48.4 dBc, and was not kept because its higher saturation voltage was not
   checked against that margin; 64u/2u gave HD2 -52.2 dBc and HD3 -46.1 dBc, because the larger cmi
   node slowed the loop and n1 carried 61 mV at 4 MHz; 48u/1.5u gave HD2 -50.8 dBc and HD3 -47.0
   dBc, with the cmfb margin down to 45.7 degrees at ss_1v08_m40C. Over samples 1 to 10 at
   ss_1v08_m40C the thd bench reads -44.9 to -49.2 dBc (HD2 at most -47.0 dBc) before the power-down
   input was merged, and -44.2 dBc at worst after it (HD2 -46.2 dBc, sample 4), where the new
   devices move every sample's draws. At tt_1v20_27C the ten samples read -48.7 to -49.7 dBc. The
   clamped run shows that the HD3 left at this corner comes from the same common mode at 4 MHz
   mixing with the tone, so a faster node loop or a quad with less even-order current would cut
   both.

Operating point lost with 1 MOhm sense resistors
   With the cross devices in place, 1 MOhm sense resistors made dynamic gmin stepping fail in most
   filter operating points, and at ss_1v08_m40C some failed outright, so the trim search of the
   tran bench ran on a dead operating point. With ideal resistors in place of either the sense
   or the cross-gate resistors it converges, and 750 kOhm still fell back to source stepping at
   tt_1v20_27C and ff_1v32_105C. The sense resistors stay at 500 kOhm, where the ac, cmfb and
   tran benches converge by gmin stepping at the four corners. The OTA block bench still falls
   back to source stepping at ss_1v08_m40C.

Bias generator
--------------

Start-up pull-up drew 2.9 % of the reference
   A single 0.15/10 um PMOS with its gate at vss drew 0.58 uA after start. Its gate is on vcm now,
   and two devices are in series, so the leg draws 0.06 % to 0.46 %.

vcm near its limit at ss_1v08_105C
   With the tail replica at a quarter of the reference width, vcm reached 0.693 V there, because the
   tail node follows an overdrive of 1.4 times typical. The tail replica is 0.3 of the reference
   width, which gives 0.666 V.

Braces in xschem attributes
   An unescaped ``{wref}`` in a device attribute cut xschem's parsing short, which lost ng= and left
   the core resistor's body on sub!. Braces in attributes are escaped.

vcm off the OTA's input window
   The replica of the first cut gave vcm of 0.539 V at tt and 0.666 V at ss_1v08_105C, so the quad
   shunts ran in triode cold and the PMOS cascodes hot. The replica now copies the quad device, its
   degeneration, the follower and the shunt at the OTA's density. An 18 um rppd in the shunt leg
   sets the shunt's drain voltage, because it scales with the bias current as the shunt's Vds(sat)
   does at 105 C. vcm is 0.549 V at tt, 0.580 V at ss_1v08_m40C, 0.630 V at ss_1v08_105C and
   0.582 V at ff_1v32_105C.

Trim banks
----------

C1 MSB switch too weak
   A 148 Ohm switch on the 3.75 pF MSB gave 2 degrees of phase error at 10 MHz, not 1. The two
   switches of a bit sit in series with half the bit each, so the error is omega R C per wire and
   needs about 74 Ohm. The C1 MSB switch is 20 um (about 47 Ohm at ss_1v08_105C, 0.58 degrees).

Resistive C2 pull-downs loaded the wires
   Stacks of gate-on 0.15/10 um NMOS loaded each wire by 4.6 uS to 5.2 uS at 10 MHz, more than the
   4 uS per wire that A = 100 allows, and shrank the LSB by 30 %. The stack is a distributed RC line
   whose admittance has a floor near 2 uS. The pull-downs are diode-connected NMOS now, which carry
   no current at rest (0.125 uS).

C2 gate drive recovers slowly
   Below threshold the diode pull-down decays about 60 mV per decade of time, so full gate drive is
   not back within 1 us. The C2 switches were doubled, so every bit is under 1 degree from 0.14 us
   after the wires settle at ss_1v08_m40C.

C2 pull-downs leaking hot
   At rest the diode pull-downs sit at 0 V, where their conductance is their leakage current over
   kT/q. At ff, 105 C this loaded each wire with 1.04 uS at code 0000 and put -3.7 degrees on the
   C2 bits at 10 MHz (0.16 degrees at ss_1v08_m40C). Longer switches made it worse, because their
   on resistance adds loss at code 1111. The pull-downs are 16 um long now, at the same widths:
   0.35 uS and -0.87 degrees at ff_1v32_105C, and 0.44 us of recovery at ss_1v08_m40C against
   the 1 us row (bank bench, schematic). The fixed C2 part was cut to 11.72 um squares for the
   pull-downs' gate capacitance, which moved C2 at code 1000 by under 0.1 %.

Filter
------

Mid-code edge at 7.9 MHz
   With the banks' first fixed parts, the mid-code edge at tt_1v20_27C was 7.93 MHz against the
   9.5 MHz plan. Each OTA brings 0.71 pF differential to its output node, mostly its 1.2 pF sense
   capacitors, so the four OTAs on n1 take 3.0 pF of the 3.98 pF that C1 needs at code 0000. The
   fixed parts are 0.95 pF for C1 and C3 and 1.09 pF for CL now, and a 1.18 pF cap_cmim across n3
   balances its two OTAs and the 0.5 pF load against the four OTAs on n1. The mid-code edge is
   9.54 MHz.

Trim range off centre with the drawn OTA
   With the drawn OTA in all eight places, the mid-code edge fell to 8.92 MHz at tt_1v20_27C and
   7.24 MHz at ss_1v08_m40C, where the search needed code 0001 and the ripple read 1.008 dB. The
   fixed capacitors were cut by about 14 % of each node's capacitance (C1 and C3 to 6.2 um
   squares, CL to 13.3 um, C2 to 11.86 um), which puts the untrimmed window around 10 MHz: the
   trimmed codes are 0100 at ss_1v08_m40C, 1000 at tt_1v20_27C and 1100 at ff_1v32_105C.

Ripple near 1 dB with the drawn OTA
   The drawn wiring adds about 0.5 degrees of lag at 10 MHz, and the ripple at ss_1v08_m40C stayed
   at 0.99 dB after the trim was centred. Phase-lead capacitors of 216 fF (12 um) bring the net phase
   error to 0.44 degrees at tt_1v20_27C. 254 fF made the ripple worse (0.90 dB at tt_1v20_27C,
   1.02 dB at ss_1v08_m40C), because the ripple there comes mostly from the OTAs' fixed
   capacitance against the banks at low codes. The n3 balance pair is 7 um now: at 10 um the
   ripple was 0.99 dB at ss_1v08_m40C and at 13 um 1.05 dB. These comparisons ran on the netlist
   of the first merge script, whose junction areas were wrong (see the layout notes), and were
   not repeated.

Notch 10 % high with the drawn OTA
   With the drawn OTA in all eight places (revision df771ba), the ac bench placed the notch at
   3.006 times the trimmed edge at tt_1v20_27C (9.953 MHz, code 0110), 3.014 at ss_1v08_m40C, 3.076
   at ss_1v08_105C and 3.050 at ff_1v32_105C, against 2.692 in the prototype. The notch lay 17.7 dB
   to 18.7 dB under the rebound, and the 25 MHz point set the attenuation, 37.45 dB at
   ff_1v32_105C, so attenuation_40db missed at tt_1v20_27C (39.44 dB) and ff_1v32_105C.

   A copy of lpf_core with an AC current source on each node gave the node admittance matrix at
   10 MHz, at code 0110 at tt_1v20_27C: C1 6.245 pF, CL 3.928 pF, C2 0.296 pF and C3 4.882 pF
   differential, so C2 stood 25 % short of its prototype ratio to CL, C1 6 % over it and C3 17 %
   under it, and each integrator read 0.6 degrees of lag. Taking one part out of a copy at a time
   gave 1.762 pF on n1 from the two input OTAs (their output capacitance, 0.88 pF each), 0.50 pF
   on each of n1 and n3 from the common-mode capacitors, and 0.25 pF (load) and 0.149 pF (balance
   pair) on n3. C1 and C3 were 1.36 pF apart because n1 carries the input OTAs' outputs, which the
   7 um balance pair and the load did not make up. The common-mode capacitors load n1 and n3
   alike and only raise the floors. C2 carries no OTA capacitance, yet its fixed part (11.72 um
   squares, 0.208 pF) had been cut with the others when the drawn OTA came in, and its series bank
   gives a step of 14.8 fF against the plan's 15.9 fF, so C2 was short at every code.

   C1 has no fixed part now, the n3 balance pair is 22.4 um (1.51 pF across n3) so C3 equals C1,
   CL's fixed part is 7.8 um (0.19 pF) and C2's 14.7 um (0.65 pF per wire). doc/budget.rst
   recounts every node. CL stays small for the trim range, so C1 and C3 stand 14 % over their
   ratio to CL at code 0110 at tt_1v20_27C. The ac bench on the drawn OTA, revision 6201e4f:

   ============== ==== ========= =========== ========= ================ =========== ========= =========
   Corner         Code Edge      Notch/edge  Depth     From 25 MHz      Ripple      Code 0000 Code 1111
   ============== ==== ========= =========== ========= ================ =========== ========= =========
   tt_1v20_27C    0110 9.841 MHz 2.687       19.21 dB  40.82 dB         0.647 dB    13.06 MHz 7.20 MHz
   ss_1v08_m40C   0001 10.22 MHz 2.635       19.26 dB  40.59 dB         0.712 dB    10.80 MHz 5.85 MHz
   ss_1v08_105C   0110 9.813 MHz 2.756       20.66 dB  41.01 dB         0.632 dB    12.86 MHz 7.26 MHz
   ff_1v32_105C   1001 10.07 MHz 2.757       19.25 dB  41.16 dB         0.620 dB    14.70 MHz 8.33 MHz
   ============== ==== ========= =========== ========= ================ =========== ========= =========

   The ripple rose from 0.44 dB to between 0.62 dB and 0.71 dB with C3 brought up to C1. The notch
   spreads over 4.6 % of the window's 6.1 % across the corners, mostly with the MIM corner: C2 is
   all MIM and about 70 % of CL is OTA capacitance, so wcs lowers the ratio at ss_1v08_m40C and
   bcs raises it at both 105 C corners. A 14.73 um C2 part read 2.624 at ss_1v08_m40C and 2.746 at
   ff_1v32_105C, a 14.39 um part 2.787 at ff_1v32_105C. The ten mismatch samples at ss_1v08_m40C
   read 2.614 to 2.642, so the margin to the window is thin at both ends. The common-mode margin
   stays at 48.64 degrees or more (cmfb bench, ss_1v08_m40C, nL at code 0000).

Notch read at 190 MHz under mismatch
   The first notch measurement took the lowest gain from 1.5 times the edge to 200 MHz. In two of
   three mismatch samples at ss_1v08_m40C (ac bench, drawn OTA, revision 6201e4f) the gain at
   190 MHz fell to -60.4 dB, below the sampled notch at -60.1 dB, and the bench read a ratio of 19.0
   with no depth. The notch is now the first local minimum above 1.5 times the edge, which reads
   2.624 to 2.635 in the same runs and leaves every nominal figure unchanged.

Notch place read on the sweep's grid at a crossing
   ``make crossings`` on revision 92be731 read notch_place at 2.7702 at ff_1v08_105C_bcs, over the
   row's 2.77. The notch was taken at the lowest point of the fine sweep, whose 0.12 MHz steps are
   0.43 % of the notch frequency, so the ratio moved in steps of about 0.012. A C2 fixed part of
   14.71 um in place of 14.7 um read 2.7585 there, a step that 0.07 % of C2 cannot make. The notch
   frequency is now the vertex of the parabola through the three power gains around the lowest
   point. On the same circuit (ac bench, drawn OTA, revision 92be731 with the new measurement) it
   reads 2.630 at ss_1v08_m40C, 2.689 at tt_1v20_27C, 2.753 at ss_1v08_105C and ff_1v32_105C,
   2.618 to 2.639 over the ten samples at ss_1v08_m40C, and 2.6345, 2.6908 and 2.7656 at the
   crossings ff_1v08_m40C_wcs, ss_1v08_m40C_bcs and ff_1v08_105C_bcs. C2 stays at 14.7 um.

Attenuation short of the 42 dB aim
   The rebound sets the attenuation from 25 MHz once the notch is in its window, 40.59 dB at
   ss_1v08_m40C to 41.16 dB at ff_1v32_105C (table above), against the 42 dB that leaves room for
   the fifth-order mode's clamps. The ideal ladder (doc/budget.rst) reaches 40.81 dB with the notch
   at the top of the window, 2.77 times the edge, and a prototype with a 42 dB floor puts its
   notch at 2.89, where 25 MHz is only 39.07 dB down for a 10.3 MHz edge, so 42 dB is out of reach
   inside the window by 1.2 dB. With the spread over the corners, the notch cannot sit higher
   than it does at ss_1v08_105C and ff_1v32_105C.

Bank-weight slip absorbed by the trim
   With the C1 and C3 MSB drawn at LSB size, the search at ff_1v32_105C still reached 10.08 MHz at
   code 1111, through CL, C2 and the other C1 bits, so edge_trimmed did not move out of its window.
   The mid-code edge at that corner rose from 11.67 MHz to 13.35 MHz, so edge_midcode caught the
   slip then.

   After the notch fix (revision 6201e4f, ac bench on a patched copy, drawn OTA) the slip reads
   10.00 MHz at code 1100 at ff_1v32_105C, a mid-code edge of 8.33 MHz to 11.60 MHz and an edge at
   code 1111 of 6.38 MHz (ss_1v08_m40C) to 9.07 MHz (ff_1v32_105C), so edge_trimmed, edge_midcode
   and trim_range_low all stay met. The notch moves instead, because C1 and C3 lose their MSB
   against CL and C2 at the codes from 1000 up: 2.413 times the edge at tt_1v20_27C, 2.469 at
   ss_1v08_105C and 2.512 at ff_1v32_105C, under notch_place's 2.61 (2.635 at ss_1v08_m40C, where
   the trim sits at code 0001). The fault bank_weight_notch holds the patch to notch_place, and
   the entries on edge_trimmed, edge_midcode and trim_range_low stay as listed misses.


Trim range short with slow MOS and wcs passives hot
   At ss_1v08_105C_wcs (slow MOS, 1.08 V, 105 C, wcs passives) the ac bench on revision cce48b9
   reached only 9.32 MHz at code 0000 and read 6.60 MHz at mid-code, while ff_1v32_m40C_bcs read
   12.47 MHz at mid-code and needed code 1111 for 9.98 MHz. The mid-code edge spread 1.89 times
   between the two, more than the 13 MHz over 7 MHz that edge_midcode allows, so no placement of
   the trim range could hold both rows. The locked corners pair the hot ones with bcs passives,
   and no crossing had slow or typical MOS with wcs passives hot, so no run had shown it.

   The passives alone account for 1.52 of the spread (rppd and MIM each about 10 % either way,
   rppd 2.5 % more from -40 C to 105 C). The rest was Gm times R, which a one-OTA probe (Gm at
   100 kHz times the core resistor, schematic) read at 0.91 at ss_1v08_105C_wcs and 1.14 at
   ff_1v32_m40C_bcs against 1.02 at tt_1v20_27C. The core's own gm1 R moved from 0.92 to 1.13,
   and holding M2's drain at nb with ideal sources in a copy of the core brought that to 0.91 to
   0.95, so the drain voltages of M2 and of the core mirror, which follow the supply, made most of
   it. The quad adds about 7 % more, because MQA and MQB have their drains on the folding nodes,
   near the supply, and carry 1.09 times the followers' current at ss_1v08_105C_wcs and 1.22
   times at ff_1v32_m40C_bcs.

   Attempts, each on the probe, with the core's spread over eight corners and the OTA's between
   the two crossings:

   * M2 under an NMOS cascode whose gate MCR holds one Vgs above nb, fed from the reference
     branch: the core spread fell from 1.22 to 1.12 and the OTA's from 1.25 to 1.16.
   * The reference branch split, three quarters through M3 straight into M1 and a quarter
     through M5 and MCR, so that M3 keeps its headroom hot: core 1.09, OTA 1.14. Kept.
   * An ideal amplifier holding M2's drain at nb in place of the cascode: core 1.05, but the
     copy latched at a second operating point at some corners. Not kept.
   * A short PMOS from pb into the core resistor, so that the core current falls with the
     supply as the quad's rises: Gm fell to between a fifth and two thirds of its value,
     depending on the corner. Not kept.
   * K of 3, 6 and 8, and 2 um core devices: the OTA's spread stayed at 1.14 to 1.15, because
     the quad's share is not in the core.

   With the cascoded core alone the spread was 1.75 in the ac bench, and code 1000 still lay 1.41
   times below code 0000. All three banks at 0.83 of their unit area put every edge inside its row,
   but the notch then spread over 2.63 to 2.78 times the edge, outside notch_place at ss_1v08_105C.
   The C1 and C3 banks alone at 0.71 of their area, with C2's fixed part at 14.7 um, hold the notch
   at 2.65 to 2.71 and bring C1 and C3 nearer their ratio to CL, which lowered the ripple to 0.64
   dB. At the same time the higher hot current raised vcm to 0.68 V at ss_1v08_105C, and the OTA
   block bench there read Gm Rout of 59, a conductance rise of 2.7 and -0.50 degrees in the
   gyrator. The replica mirror MR at 0.4 of the reference, not 0.5, puts vcm at 0.62 V there and
   gives 77.7, 1.51 and -0.17 degrees, at the cost of 70 mV more input shortfall on the FVF shunts
   (ota_input_headroom). The core and output mirrors were 4 um long at first, which put about 3300
   um2 of gate on pb, four times as much as before: the weak start-up leg then took 6 us to bring
   the core up, and settle_us read 8.03 us at ss_1v08_m40C. At 2 um, with MC2 at 1 um, it reads
   2.62 us.

   With only the C1 and C3 step made smaller, the notch fell with the code: ``make crossings`` on
   revision 45175cd read 2.75 times the edge at ss_1v08_105C_wcs (code 0000) and 2.59 at
   ff_1v32_m40C_bcs (code 1111), outside notch_place, where the earlier banks had read 2.71 and
   2.70. The C2 unit at 0.85 of its area (5.95 um) with its fixed part at 14.85 um follows the
   smaller C1 and C3 step, and the notch reads 2.64 to 2.74 at the four corners and 2.63 to 2.74 at
   every crossing, with the attenuation from 25 MHz at 40.59 dB at its worst corner (40.18 dB
   before).

   ``make signoff`` on revision 79e3619, drawn OTA: the crossing rows read 9.71 MHz at code 0000
   and 7.13 MHz at mid-code at ss_1v08_105C_wcs with 0.5 pF per output, and 10.28 MHz at code 1111
   and 12.63 MHz at mid-code at ff_1v32_m40C_bcs with no load. Power is 4.92 mW at tt_1v20_27C. The
   own rows on the ends of the trim range (code 0000 at least 10.5 MHz, code 1111 at most 9.5 MHz)
   miss at those crossings and at tt_1v08_105C_wcs and ss_1v20_105C_wcs (``make crossings``),
   because the trim uses its end codes there. They are listed as open.

Operating points found only by the transient fallback
   With ngspice's default Sparse solver, the operating points of the cold mismatch samples 1 and
   2 failed gmin and source stepping and were found by the transient fallback: 13 and 1 times in
   the ac bench, 9 and 1 times in the thd bench (``signoff sim signoff/lpf.toml ac`` and ``thd
   --corner ss_1v08_m40C --samples 2``, revision 6da0e6e, drawn OTA). With ``.options klu`` in
   both benches every operating point of those runs converges by gmin stepping, and the runs take
   about 60 % to 75 % of their time. The nominal run and sample 1 read the same figures to
   0.01 dB and 0.01 MHz. Sample 2's THD reads -48.48 dBc against -48.26 dBc with the fallback
   (HD3 -49.27 against -49.06 dBc), which is the difference between the stepped operating point
   and the one the fallback left. The ac and thd benches solve with KLU now. The noise bench keeps
   Sparse, because KLU breaks .noise. The tran bench keeps Sparse too: with KLU its trim search
   at ss_1v08_m40C found no edge in the clean-clone run of revision 2ff1857, so function_gain,
   function_rejection and settle read no value there, where KLU had saved only 7 % at
   tt_1v20_27C.

Model
-----

The model notes come from the model bench (``make model-card``, extracted OTA) and the sweeps on the
model ladder (``make sweeps``), each at the corner named.

Model THD 5.6 dB better than the transistors
   With a card that carried one cubic term, fitted to the block bench's HD3 at 200 mVpp, the model
   ladder read -54.9 dBc of THD at 200 mVpp and 2 MHz at tt_1v20_27C where the thd bench on the
   transistors read -49.3 dBc (revision d1e8aef). The cubic could not fit both levels (HD3 rises 8.5 dB from 200 mVpp
   to 400 mVpp at tt_1v20_27C, 34.6 dB at ss_1v08_m40C, where the quad nearly cancels its own
   HD3 at 200 mVpp), and most of the ladder's HD3 comes through the common mode. Each quad draws
   a current at twice the tone that is even in its input (2.4 uA per wire at tt_1v20_27C, 3.3 uA at
   ss_1v08_m40C), the node loops leave 20 mV to 50 mV of common mode at 4 MHz on the nodes, and
   the Gm of the OTAs that a node drives moves with it (+9 %/V at tt_1v20_27C, -34 %/V at
   ff_1v32_105C). The model bench now compares the two ladders' THD at the trimmed code (row
   model_thd, within 1.5 dB). Three attempts, each with `signoff sim signoff/lpf.toml model
   --corner C --samples 0` on the extracted OTA, gave the model's THD less the transistors':

   ===========  ===========  ============  ============  ============
   Attempt      tt_1v20_27C  ss_1v08_m40C  ss_1v08_105C  ff_1v32_105C
   ===========  ===========  ============  ============  ============
   1 (6700a6e)  -1.64 dB     no card       not run       not run
   2 (326ad70)  -1.25 dB     -5.03 dB      -0.24 dB      -10.96 dB
   3 (7160c23)  +0.02 dB     -3.57 dB      +0.77 dB      -6.06 dB
   ===========  ===========  ============  ============  ============

   Attempt 1 fitted a cubic and a fifth-order term to the magnitudes of both HD3 levels and added
   the even-order current, the Gm slope against input common mode at DC and a one-pole loop of
   the block bench's DC gain and unity-gain frequency. At ss_1v08_m40C no compressive cubic fits
   the magnitudes. Attempt 2 takes the sign of each HD3 from the block bench, splits the input and
   output capacitance into common-mode and differential parts, adds the common-mode current that
   the input common mode drives into the outputs, and gives the loop a lag that matches a free
   OTA's common mode at 4 MHz in size (its tt_1v20_27C figure is from the tree just before
   326ad70, whose card is the same there, both HD3 signs being +1). Attempt 3, the design now,
   takes the Gm change from a 4 MHz input common mode under the tone, with its phase (about 20
   degrees ahead at tt_1v20_27C and 5 degrees behind at ff_1v32_105C), and sets the loop's lag
   to the phase of the free OTA's common mode against its current.

   At tt_1v20_27C attempt 3 puts 24.9, 21.1 and 19.0 mV at 4 MHz on n1, nL and n3 where the
   transistors carry 23.9, 20.0 and 21.2 mV. At ff_1v32_105C the model's intrinsic HD3 and its
   common-mode HD3 are about equal and opposite (-49.4 dBc and -48.3 dBc alone, -58.0 dBc
   together), and at ss_1v08_m40C the model's intrinsic HD3 is near its null, so both corners
   turn on the small parts of the common-mode path. In both the model's common mode on nL and n3
   leads the transistors' by 15 to 20 degrees and is 10 % to 20 % smaller on n3, and the
   transistors show HD5 that the model lacks (-57.4 dBc against -69.7 dBc at ss_1v08_m40C).
   Diagnostic runs found neither the Gm change with output common mode (-0.9 %/V at
   ss_1v08_m40C) nor the output conductance's change with it (6 % over 80 mV) large enough, and
   a Gm change taken at 200 mVpp (12 % larger at ff_1v32_105C) left the gap at 4.7 dB there. Not
   fixed at ss_1v08_m40C and ff_1v32_105C, on the pending list (model_linearity).

   With the notch fix merged (revision 6da0e6e, ``make model-card`` at each corner, extracted
   OTA), the same card reads the model's THD less the transistors' at +0.05 dB at tt_1v20_27C
   (-50.10 against -50.16 dBc), -4.12 dB at ss_1v08_m40C (-52.21 against -48.09 dBc), +0.64 dB at
   ss_1v08_105C (-54.13 against -54.77 dBc) and -5.09 dB at ff_1v32_105C (-56.83 against
   -51.75 dBc).

ngspice exits with 0 after an error in a control block
   An index into a one-point AC vector, a singular matrix, a failed meas or a missing vector all
   leave ngspice's exit status at 0. The model bench and the sweeps scan each log for those lines
   and fail, and never take the exit status alone. Figures of a one-point AC run are taken from the
   vector, not by index.

A singular-matrix warning taken for a failure
   When the sweeps and the model bench were given one log scan, a singular-matrix line was added
   to it, and the model bench then failed at tt_1v20_27C on the block bench. ngspice prints that
   warning (at node xbias.rs) during gmin stepping on its way to a good operating point. The scan
   leaves the warning out, and a failed operating point still shows as an error line or as a
   missing figure.

Layout
------

The layout notes come from ``signoff run signoff/ota.toml`` (DRC and LVS) and from the ac bench
with the extracted OTA in all eight places, at the corner named.

Kit via procedures refused small boxes
   The kit's via procedures read their box in internal units. The script switches Magic to
   internal units around each call.

Minimum metal area and Metal2 spacing
   Short Metal3 straps and Metal4 risers failed M3.d and M4.d, and the generators' full
   source and drain via cover brought the strip Metal2 within 0.15 um of the gate-contact Metal2
   (M2.b). Straps are at least 1 um and risers 0.8 um long, and the via cover is set per finger
   width so that the two clear by 0.25 um.

No rppd device in LVS
   Magic writes rppd without its EXTBlock layer. The script writes EXTBlock through a mask-hint
   property, one rectangle per resistor row, because one rectangle per segment left gaps that
   failed EXTB.b.

Extracted OTA stalled the filter's operating point
   With the first layout in all eight places, one operating point of the filter took 3 min 38 s at
   tt_1v20_27C and the ac bench did not finish in 10 minutes. Each sense resistor was drawn as 20
   series rppd segments. Chains of five or more segments made gmin stepping fail even in the
   schematic, and Magic leaves every segment's body as a node that only capacitors reach, which
   slowed source stepping further. Each sense resistor is four 243 um segments now, and every
   operating point converges by gmin stepping. The ac bench takes 3 to 4 times as long as on the
   schematic, because Magic extracts every finger as a device of its own.

Sense resistor segments after the common-mode rework
   With the cross loads and their 389 um gate resistors in place, the four-segment sense
   resistors failed gmin stepping 20 times in the ac bench at tt_1v20_27C, which took 549 s. The
   schematic with only the sense resistors cut into two or four segments fails the same way, and
   with the gate resistors cut into two it converges. Every resistor is one snake-folded rppd
   device now, and the ac bench at tt_1v20_27C converges by gmin stepping in about 100 s.

Extracted OTA at ss_1v08_m40C
   With the drawn OTA in all eight places, every operating point of the ac bench at ss_1v08_m40C
   failed gmin and source stepping and fell back to a transient operating point, so the bench was
   stopped at its 10 minute limit. Magic writes each of the OTA's 307 fingers as a device of its
   own. In hand runs of one operating point, removing every capacitor, raising rshunt, a nodeset
   from the schematic's operating point, KLU and pre_layout=1 each still failed. With the parallel
   fingers merged back into multi-finger devices, as the schematic has them, it converged by gmin
   stepping in 4 s. layout/merge_fingers.tcl makes that netlist from Magic's, and signoff checks
   it against the schematic before every filter bench uses it.

Finger merge counted one finger's areas
   The first merge script read the areas of the group's first finger in place of the finger at
   hand, so every merged device got that finger's drain and source areas times its finger count.
   Its known-answer test caught it (tests/merge.test). The trim centring and the ripple
   comparisons above were made on that netlist; every figure in the README comes from the
   corrected one.

Snake resistor open at its second contact
   The kit's snake geometry leaves 0.13 um between the last finger and the poly of the second
   contact (Rppd.a, Rppd.e, Sal.e), so LVS found no device. The script flattens each snake and
   paints the gap with poly. The generator also moves the snake by the box it finds and leaves
   Magic in internal units, so the script clears the box and restores the units around it.

Metal2 area of single short fingers
   MSN and MSP have single 4 um fingers of 0.13 um length, whose gate-contact Metal2 was under
   0.144 um2 at both ends (M2.d). Single fingers under 0.42 um get a 0.6 by 0.29 um pad there. The
   same pad on longer fingers came closer than 0.21 um to the strip Metal2 (M2.b).

Halves of the drawn OTA not mirrored
   With the spine on the left and the quad in one column per input, the thd bench at
   ss_1v08_m40C without mismatch read -46.2 dBc with HD2 at -52.5 dBc, where the schematic gave
   -50.0 dBc and no HD2. ea coupled 12.5 fF to inn and 0.07 fF to inp, and the p and n nets
   differed by up to 30 % in wiring capacitance (inp 48.7 fF, inn 66.1 fF). The two halves are
   mirror images now, with a mirrored pair of spines, the quad common-centroid in two-finger
   devices, and the common-mode and error amplifier nets kept outside vss and the bias spines.
   HD2 reads -92.7 dBc at ss_1v08_m40C, -99.9 dBc at tt_1v20_27C, -102.6 dBc at ss_1v08_105C
   and -103.8 dBc at ff_1v32_105C, and every pair balances within 0.6 % (``make balance``).

Crossing tracks next to a row's own tracks
   The first mirrored cut joined each net's two spines with tracks in one channel above every
   row. The first crossing in each channel lay beside the row's last track, which carries sd on
   the left half and sc on the right, so sp took 8 fF from sc and sd where sn took 0.6 fF, and
   sp and sn differed by 12 % (xp and xn by 9.6 %). Partners now take neighbouring crossings,
   with vss shields before, between and after every pair, which brought every pair within
   0.3 %.

Mirrored spines doubled the wiring capacitance
   With every spine outside the widest row and the sense resistors hanging beside the rows,
   inp carried 188 fF and outp 191 fF (48.7 fF and 112 fF before), and the thd bench at
   ss_1v08_m40C read -43.2 dBc with HD3 at -43.5 dBc. The same netlist with every wiring
   capacitor halved read -46.3 dBc, so the wiring, not the layout's symmetry, cost the HD3.
   Moving the quad under the capacitor row gave inp 140 fF and -43.5 dBc. Each spine now takes
   the place nearest the axis that clears only the rows it passes, and the resistors are folded
   in a row above the capacitors, which gave inp 109 fF, outp 197 fF and fp 158 fF, and -45.1 dBc
   (HD3 -45.5 dBc) at ss_1v08_m40C with the power-down switches in place, where the schematic
   with the two-finger quad had read -49.0 dBc before them. With the phase-lead capacitors on
   the folding nodes, inp carries 113 fF, outp 193 fF and fp 203 fF, and thd reads -47.9 dBc
   (HD3 -48.3 dBc) at ss_1v08_m40C.

Gyrator phase on the drawn OTA
   With the phase-lead capacitors on the folding nodes, ota_gyrator_phase reads 0.51 to 0.96
   degrees on the mirrored drawn OTA (0.96 at ss_1v08_m40C) against 0.2, where the schematic
   meets it. fp and fn carry 203 fF of wiring and plate capacitance each (116 fF in the
   unmirrored layout, whose capacitors sat on outp and outn). The row stays open.

Snake bends measured long
   Magic measures each bend of a 0.5 um snake 0.5 to 0.6 um longer than its straight fingers,
   which would put the 14-finger sense resistors 0.8 % long. The script draws the fingers
   0.58 um shorter for each bend, and XRSP and XRSN extract 0.09 % short.

Testbenches
-----------

Leading phase error hidden
   The bank bench first kept the largest lagging error only and read C2 as 0 degrees. It keeps the
   signed error of largest magnitude now.

Probe source not altered
   In ngspice, ``@vz$node[acmag]`` reads as an index into the variable, so the cmfb bench first
   altered nothing and wrote zero responses. The bench uses ``alter vz$node ac = 1``, and the
   measurement stops on a zero probe response.

Operating point with en low
   Once the eight OTAs replaced the stand-in diodes as the start-up bench's loads, the operating
   point with en low no longer converged, because the unbiased OTAs leave their nodes floating.
   The off current is read in the en toggle transient now, 9 us after en falls.

OTA block bench past its time limit at ss_1v08_m40C
   With the cascoded bias core, ``signoff run signoff/ota.toml`` on revision a9bda77 stopped the
   block bench at ss_1v08_m40C after its 10 minutes: every one of its analyses failed gmin and
   source stepping and took the transient fallback, about 30 s each (drawn OTA). The bench starts
   from its own nodeset table now (benches/nodeset_ota.inc, the operating point of that run), and
   it converges without stepping at the four corners and the seven crossings, in about 30 s at
   ss_1v08_m40C.

Start-up bench stalled at the ss, -40 C, bcs crossing
   At ss MOS, 1.08 V, -40 C with bcs passives, the 1 ms supply ramp of the start-up bench stopped
   with a timestep too small at 0.44 ms (about 0.47 V of supply) on node en, with the drawn OTAs
   as loads. The ramp ran with a 2 us maximum step. It runs with 0.5 us now, which passes there
   (start_ratio 1.000, leak_pct 0.014 %), and signoff/crossing.toml keeps that corner in CI.

Output holds moved vcm
   Once the block bench took vcm from lpf_bias, the output currents of the held copies flowed into
   the bias cell's vcm output and moved it 90 mV. The inputs, holds and loads sit on a copy of vcm
   made by a unity-gain controlled source, and the cells' vcm pins stay on lpf_bias.

Injections coupled through vcm
   With every AC source on at once, the common-mode loop read a 9 degree margin, because each copy
   couples into the shared vcm net through its error amplifier. Each injection runs in its own
   analysis now, and the margin reads 79 degrees at tt.

Gyrator read at a detuned resonance
   The gyrator's node capacitors put its resonance at 10.0 MHz at tt_1v20_27C but at 8.1 MHz at
   ss_1v08_m40C and 11.6 MHz at ff_1v32_105C, so the phase error read at 10 MHz weighted the node
   loss by the integrator's gain there (+0.159 degrees at ss_1v08_m40C). The ladder's trim holds
   its integrators at unity gain near the edge, so the bench fits the error from 7 MHz to 14 MHz
   as an excess phase growing with frequency less a loss growing with the gain, and reads both
   at 10 MHz and unity gain (+0.085 degrees there).

Held outputs hide the fixed sink balance
   The held copies absorb the common-mode current that a wrong fixed sink leaves (14 uA at
   ff_1v32_105C), so only the whole filter showed it. The block bench prints cm_offset_mv from an
   OTA with its outputs free.

Model bench run time
--------------------

The notes in this section come from ``signoff sim signoff/lpf.toml BENCH --corner C --samples 0``
with the extracted OTA, on revision f50e59e before the change and on 47b8993 after it. The faulted
runs are the same command in a copy of the tree with tests/faults/bias_ratio.patch applied and
``make netlist`` run. Times are the wall time of one such call on the shared host, with at most
one other run of this work beside it.

Figure line garbled by ngspice's notes
   With lpf_bias's output mirrors at half width (fault bias_ratio_model), the model bench stopped
   at ss_1v08_m40C after 344 s with "figure ph_10m is missing", so the fault counted no catch
   there. The block bench had in fact found its operating point. ngspice writes its solver notes
   to standard error at once, while the figures on standard output are buffered, and the bench
   sent both into one log, so a note landed inside the line ``ph_10m = -1.033e+00``. The model
   bench now sends standard error to a file of its own beside each log (``block.err``), reads
   figures from the log alone and scans both for errors.

Operating point searched again at every analysis
   ngspice solves the operating point again before every analysis, and the block bench and
   ota_card.sp each run nine (an op, six AC sweeps, noise and a transient). With the mirrors at
   half width, each of them failed dynamic gmin, true gmin and source stepping at ss_1v08_m40C
   before ngspice's transient fallback found the point, about 20 s each, and the same happened
   at ss_1v08_105C (217 s for the whole bench there). A deck of lpf_bias and one OTA fails the
   same way, while lpf_bias alone converges at its first Newton iteration, so it is the OTA at
   half current that defeats the stepping. The healthy OTA needed dynamic gmin stepping at
   ss_1v08_m40C and fell back to source stepping four times at tt_1v20_27C.

   The model bench now solves each block deck once in a deck of its elements alone
   (``block_op.sp``, ``extra_op.sp``), by a 10 us transient from power-up with the stepping
   skipped (ngspice's ``optran 0 0 0 100n 10u 0``, 5 s to 7 s), and writes every node voltage
   into the block deck as a nodeset. Each analysis then converges in a few Newton steps with no
   stepping, to an exact operating point. The bias is up in every run (idd_ua of the Gm copy
   reads 252.8 uA healthy and 129.6 uA faulted at ss_1v08_m40C, half as the fault intends).
   Every figure of the model bench and the card agree with the runs before the change within 0.07 %
   (icm2q_ua at ss_1v08_m40C, a quadrature part of 0.19 uA), the card within its sixth digit,
   and model_gm and model_edge are unchanged:

   ============  ===========  ==========  ===========  ==========  ===============  ==============
   Corner        model_gm     model_edge  Time before  Time after  Faulted model_gm  Faulted time
   ============  ===========  ==========  ===========  ==========  ===============  ==============
   ss_1v08_m40C  177.37 uS    0.209 %     110 s        45 s        125.00 uS         344 s, 46 s
   tt_1v20_27C   202.60 uS    0.241 %     158 s        46 s        145.52 uS         51 s
   ss_1v08_105C  190.21 uS    0.549 %     95 s         53 s        135.97 uS         217 s, 43 s
   ff_1v32_105C  218.35 uS    0.780 %     72 s         44 s        146.06 uS         47 s
   ============  ===========  ==========  ===========  ==========  ===============  ==============

   The faulted time gives the run before the change where one was made (at ss_1v08_m40C it gave
   no figure) and the run after it. The faulted model_gm misses the row's 176.3 uS at every
   corner, so bias_ratio_model is caught at all four. At ss_1v08_105C it reads 135.969 uS both
   before and after.

Model THD transient
   model_thd ran both ladders in the thd bench's transient (0.5 ns step, 2 us settling, four
   periods of 2 MHz), and the transistor ladder took about 100 s of each run. The ladders now run
   at a 2 ns step, which moves their THD by at most 0.03 dB. A settling time of 1 us moved the
   transistor ladder's THD by 0.57 dB at ss_1v08_m40C (HD2 -72.2 dBc against -93.1 dBc), so the
   settling stays at 2 us. THD in dBc and the bench's time, before and after:

   ============  ==============  ==============  ===============  ===========
   Corner        Model ladder    Transistors     thd_error_db     Time
   ============  ==============  ==============  ===============  ===========
   ss_1v08_m40C  -52.21/-52.20   -48.09/-48.10   -4.117/-4.098    246 s/75 s
   tt_1v20_27C   -50.10/-50.09   -50.16/-50.15   +0.055/+0.060    226 s/70 s
   ss_1v08_105C  -54.13/-54.12   -54.77/-54.77   +0.639/+0.647    158 s/68 s
   ff_1v32_105C  -56.83/-56.86   -51.75/-51.76   -5.089/-5.093    148 s/68 s
   ============  ==============  ==============  ===============  ===========

   HD3 moves as THD does. HD2 of these runs without mismatch lies at -93 dBc to -139 dBc and
   moves by up to 0.8 dB at those levels. The runs after the change came from the tree just
   before 47b8993, whose model code differs from it only in comments. A rerun on 47b8993 at
   ff_1v32_105C gave the same three figures in 64 s.

   The thd bench itself keeps its 0.5 ns step. Its deck from ``signoff sim signoff/lpf.toml thd
   --corner ss_1v08_m40C --samples 2`` (revision c06d192), rerun by hand with the 2 ns step on
   mismatch samples 1 and 2, moved THD by 0.008 dB and 0.012 dB (-48.03 and -48.48 dBc), HD2 by
   at most 0.03 dB (-56.9 and -62.4 dBc) and HD3 by 0.001 dB, and took 84 s and 71 s with its
   trim search against about 140 s.

OTA block bench
   The ota bench (benches/ota.sp as a plain deck) cannot take nodesets from its own first
   operating point, so it still solves it at every analysis. It took 55 s, 78 s, 43 s and 34 s in
   signoff/lpf.toml and 45 s, 84 s, 39 s and 34 s in signoff/ota.toml at ss_1v08_m40C,
   tt_1v20_27C, ss_1v08_105C and ff_1v32_105C (deck as in f50e59e). It needs dynamic
   gmin stepping at ss_1v08_m40C and falls back to source stepping at four of its analyses at
   tt_1v20_27C, which is why tt is its slowest corner.

Bench cost
----------

These notes come from the ac, thd, tran, startup, cmfb and gyrator benches on the drawn OTA at
revision f50e59e and on the benches changed here. Times were taken with two other runs of these
benches and the other work on the machine (load average 5 to 8 on 8 cores), so they lie between
an idle core and CI's full load.

Operating points by gmin stepping
   Every operating point of the filter benches failed its first Newton iteration on a singular
   matrix and was found by gmin stepping, in 1.5 s to 4.5 s with KLU and about 5 s with Sparse.
   A thd run at tt_1v20_27C spent 33.5 s of its 126 s in the trim search (two operating points
   and six sweeps, almost all of it their operating points, because 60 AC points cost under
   0.1 s), 4.0 s in the gain point and 86.3 s in the transient. An ac run spent 22.5 s in the
   search and 15.1 s in its own five sweeps. In the cold mismatch samples 7 and 10 the
   operating points failed gmin and source stepping and came from the transient fallback (9 and
   all 10 of a thd run's, which took 278 s and 283 s), and so did the gyrator bench's at
   ss_1v08_m40C. A nodeset on the ladder's nodes alone still needed gmin stepping. A nodeset on every named net of the
   filter at its value in the nominal run at ss_1v08_m40C (``benches/nodeset.inc``) converges at
   once, in 0.2 s to 0.6 s, at the four corners and in all 20 CI samples of the ac and thd
   benches (48 runs, no stepping and no fallback in any log). At that corner it lands within
   6 uV of the stepped operating point on every net. Nodesets at the tt_1v20_27C values
   converged at tt, ff and ss_1v08_105C but needed gmin stepping cold, where it then took
   longer than without them. Under KLU a nodeset on a net that has no diagonal entry stops
   ngspice with "out of memory": the nets driven by a source and lpf_bias's rq and rs are left
   out. The gyrator bench has its own table (``benches/nodeset_gyrator.inc``), and its figures
   read the same as before to 5e-5 degrees at the four corners.

Bank plates left charged by the transient fallback
   In the cold mismatch sample 10 the fallback left the floating plates of the open bank
   switches (d0 to d2 of xc1, xcl and xc3) at about 0.57 V, where the settled operating point
   holds them at 0 V. The thd transient started from there, and HD3 read -49.14 dBc against
   -49.33 dBc from the settled point, THD -44.36 against -44.44 dBc.

Tran bench started from the nodesets
   ngspice seeds a uic transient with the nodesets, so with the filter's table the tran bench's
   supply ramp no longer started from zero, and settle_us read 2.686 us against 2.048 us at
   ss_1v08_m40C. The tran bench takes no nodesets, and its trim search keeps gmin stepping on
   Sparse. KLU still breaks its search there: every operating point fell back to a transient and
   the first sweep found no edge.

THD transient settling and step
   The thd transient ran 4 us at steps of 0.5 ns and kept the last four periods. On the worst
   cold sample (10, code 0001, hand runs of the thd deck from the settled operating point):

   ======= ======== ======== ======== ======== ============ ======
   Step    Settling THD dBc  HD2 dBc  HD3 dBc  n1 cm2 (mV)  Time
   ======= ======== ======== ======== ======== ============ ======
   0.5 ns  2 us     -44.441  -46.435  -49.326  51.39        100 s
   0.5 ns  1 us     -44.141  -46.338  -48.780  51.08        74 s
   1 ns    2 us     -44.442  -46.436  -49.326  51.39        50 s
   1 ns    1.5 us   -44.442  -46.436  -49.325  51.39        63 s
   2 ns    2 us     -44.446  -46.438  -49.326  51.39        33 s
   4 ns    2 us     -44.458  -46.442  -49.315  51.41        18 s
   ======= ======== ======== ======== ======== ============ ======

   A settling of 1 us moved HD3 by 0.55 dB, and 1.5 us by under 0.001 dB. In the nominal run at
   ss_1v08_m40C, whose HD2 of -93 dBc is integration error, steps of 2 ns moved HD2 by 0.03 dB and
   steps of 4 ns by 0.06 dB. The thd bench settles 1.5 us and steps at 2.5 ns, where a period
   holds a whole number of steps, and a run takes 20 s to 32 s in place of 121 s to 283 s. The
   model_thd bench runs the same transient on both ladders: at ss_1v08_m40C thd_error_db reads
   -4.099 dB against -4.117 dB, in 119 s in place of 214 s.

Tran bench steps
   The tran bench stepped at 1 ns through all 14 us, though nothing but the common mode's
   settling happens from the end of the ramp to 11 us. With steps of up to 10 ns (the blocker's
   period holds at least 2.5 of them, and the step control takes smaller ones), the four corners
   read:

   ============ ================= =============== ============= =============
   Corner       gain_db           rejection_db    settle_us     cm_dev_mv
   ============ ================= =============== ============= =============
   tt_1v20_27C  -0.3125 / -0.3182 40.814 / 40.822 1.532 / 1.531 8.59 / 8.42
   ss_1v08_m40C -0.3066 / -0.2965 40.562 / 40.580 2.048 / 2.047 15.51 / 15.21
   ss_1v08_105C -0.4520 / -0.4529 41.099 / 41.081 1.649 / 1.648 5.70 / 5.55
   ff_1v32_105C -0.3357 / -0.3439 41.343 / 41.292 0.961 / 0.961 5.55 / 5.37
   ============ ================= =============== ============= =============

   Each cell holds the figure at steps of 1 ns (revision f50e59e) and at steps of up to 10 ns,
   with the same trim code. A run takes 66 s to 98 s in place of 175 s to 303 s. Steps of up to
   5 ns read within 0.001 dB and 0.05 mV of those of 10 ns at ss_1v08_m40C.

Start-up bench steps
   The start-up bench spent 114 s at ss_1v08_m40C, 40 s of it in the en toggle case and 45 s in
   the 1 us ramp and en_late cases, all at steps of 10 ns. With steps of up to 50 ns in those
   three cases start_ratio (0.999997) and leak_pct (0.0256 %) read the same and the run takes
   59 s. idd_off_ua reads 0.961 against 0.963 uA. The 1 ms ramp keeps its 0.5 us step, which
   the cold crossing with bcs passives needs. At the other three corners and that crossing the
   two rows read the same as before too.

Trim search sweeps
   The search swept the code it found and the code above it again after the binary search, but
   both were swept in the binary search unless the code is 0000. It keeps their edges now, so it
   runs four sweeps in place of six. The code and f3db_mhz read the same as before in every ac
   and thd run at the four corners and in the 20 CI samples.

Cheaper benches on the worst cold sample
   The worst cold mismatch sample by THD and by HD2 is 10, before and after the change. Before:
   the benches of revision f50e59e (``signoff sim signoff/lpf.toml thd --corner ss_1v08_m40C
   --samples 10``, and its ac deck run by hand on the same sample). After: this revision
   (``signoff sim signoff/lpf.toml ac thd``). Both extracted OTA.

   ============== ========= ========= ========
   Figure         Before    After     Change
   ============== ========= ========= ========
   trim code      0001      0001
   f3db_mhz       10.2162   10.2134   -0.027 %
   thd_dbc        -44.362   -44.450   -0.087
   hd2_dbc        -46.434   -46.439   -0.006
   hd3_dbc        -49.137   -49.325   -0.188
   cm2_n1_mv      51.396    51.386    -0.010
   cm2_nl_mv      37.805    37.784    -0.021
   cm2_out_mv     42.796    42.764    -0.032
   ============== ========= ========= ========

   HD3 moves by more than 0.1 dB because the run before took every operating point from the
   transient fallback, with the bank plates charged (see above). Against today's transient from
   the settled operating point, the change moves THD by 0.009 dB, HD2 by 0.004 dB, HD3 by
   0.0004 dB and each node's common mode by under 0.03 mV. In the nominal run and the other nine
   cold samples (sample 7 came from the fallback too), THD, HD2 and HD3 moved by at most 0.04 dB
   and each node's common mode by at most 0.033 mV.

Even-order cancellation
-----------------------

These notes come from the filter's thd, ac, cmfb and power benches and from the OTA's block
benches (ota_cm, ota, ota_off, gyrator), with the drawn OTA extracted unless a note says
schematic. A run named in parentheses is the output folder of one signoff sim or hand-run
deck of this work, and the revision is b860d88 unless a note names another.

Common mode at twice the tone in the worst cold sample
   Sample 10 at ss_1v08_m40C (revision f50e59e, extracted) was rerun from a copy of the thd
   deck with zero-volt probes in the drains of MQA, MQB, MMP and MMN of all eight OTAs (run
   mech10). The probed copy reads THD -44.44 dBc, HD2 -46.44 dBc and HD3 -49.33 dBc, against
   -44.36 dBc in CI. Each quad half draws 2.97 to 3.97 uA per wire of common-mode current at
   4 MHz, and the controlled sinks carry 3.24 to 4.31 uA of it, 1.16 times the quad's current
   on n1 (four OTAs), 1.04 times on nL and 0.98 times on n3. The nodes carry 51.4 mV (n1),
   37.8 mV (nL) and 42.8 mV (n3) of common mode at 4 MHz, and the cmi nets 12 to 17 mV. The
   sinks' differential current at 4 MHz reaches 0.064 uA in one OTA, so the sinks' mismatch is
   where the common-mode current turns into HD2. With the outputs held at vcm (ota_cm bench,
   run cm_main_x), one OTA of that revision puts 2.41 uA per wire at tt_1v20_27C, 3.27 uA at
   ss_1v08_m40C, 1.58 uA at ss_1v08_105C and 1.80 uA at ff_1v32_105C on its outputs.

Replica size against the mirror's pole
   MQE and MQF copy MQA and MQB at half width with twice the degeneration, and MPD mirrors
   their sum into fp and fn. The pair that carries the cancelling current needs area for
   matching, and every square micron of it slows the mirror. On the schematic (ota_cm, tt and
   ss_1v08_m40C, uA per wire): a 48u/0.75u pair at ratio 1 read 0.18 and 0.40 (mirror gain
   0.90 and 0.81 from channel-length modulation at fp's 0.12 V); 52u/0.75u read 0.13 and 0.23,
   but its gm error is only 2.33 times under the sinks'; 69u/1u (pole near 41 MHz cold, 5.6
   degrees at 4 MHz) read 0.23 and 0.33, and 72u/1u 0.28 and 0.33, where the lag dominates.
   68u/0.9u over a 64u/0.9u diode is kept (0.19 and 0.31): its gm error, 0.98 % cold against
   2.75 % for MMP and MMN, is 2.8 times under the sinks' at ss_1v08_m40C and at tt, and the
   schematic gives the arithmetic. A replica at L = 1 um (2.25u/1u, a quarter of the gate
   area) read 0.61 uA at ss_1v08_m40C, because its even-order current no longer tracks MQA's.
   MSRP and MSRN are 306u, which gives the folding nodes the DC of 360u less the mirror's.

Replica path left on in power-down
   With en low, MPD fed MQE into the shunt node, and MQD, its drain left floating, held MSN on
   as a diode: ota_off read 27.8 uA at ff_1v32_105C (run ota_run1). Pulling the shunt gates to
   vss made it 95.9 uA (ota_run2), because MQD then conducts from sn into the grounded xn. A
   PMOS switch MTD between MPD and the replica drains, gate on enb, opens the path. At 4u/0.13u
   it dropped 107 mV cold and the ota_cm figure at ss_1v08_m40C rose to 1.76 uA on the
   schematic; 12u read 0.35 uA and 24u/0.13u 0.33 uA, which is kept. ota_off reads 0.85 uA at
   ff_1v32_105C (limit 1 uA, run ota_run3).

Gyrator phase with the replica
   The first layout put the replica, its resistors and the mirror in rows of their own, and
   added 28 fF to fp, 18 fF to sn and 27 fF to inp: ota_gyrator_phase read 0.09 to 0.43
   degrees (run ota_run1), against -0.16 to 0.12 before. The replica now sits in the quad's
   row next to the edge dummies, its resistors in the quad's resistor row and the mirror pair
   in the first MSRP row around the diode, which gave 0.05 to 0.36 degrees. CFP and CFN grew
   from 15.2 um to 15.7 um, and the row read -0.15 to 0.12 degrees (run ota_run3). MTD sits
   beside MCP's row centre or beside MPD, which gave 3.3 % between xp and xn or 0.04 degrees
   more lag, so it sits between the output switches.

Gm lost to the replica's current on the shunt nodes
   MSN and MSP carry 1.25 times their current with the replica on sn and sp, and the flipped
   voltage followers hold those nodes less tightly: Gm at ss_1v08_m40C read 176.34 uS in the ota
   bench, and the model bench read model_gm 176.339 uS against at least 176.3 uS (run model1,
   177.37 uS before). At 10u the shunts give 177.25 uS (run ota_run4); 12u gave 177.97 uS on
   the schematic with twice the added lag. With 10u shunts CFP and CFN are 15.6 um (365 fF), and
   ota_gyrator_phase reads -0.16 to 0.12 degrees.

Filter with the cancelling OTA
   The figures below are from revision b860d88 (10u shunts) with a copy of the thd deck that
   also records each node's common mode (run thd_v11). Over the ten samples THD reads -52.84 to
   -58.57 dBc at tt_1v20_27C and -49.85 to -59.12 dBc at ss_1v08_m40C, against -44.36 dBc at
   worst before. Each node's common mode at 4 MHz is at most 2.36 mV at tt_1v20_27C and 5.92
   mV at ss_1v08_m40C (51.4 mV on n1 before). HD2 misses the -55 dBc aim in three samples:
   -50.86 dBc (sample 2) and -51.20 dBc (sample 1) at ss_1v08_m40C and -54.70 dBc (sample 1)
   at tt_1v20_27C. With 8u shunts (revision 02856e9, run thd_new), whose extraction orders
   the devices differently and so draws other values, the worst was -54.27 dBc (sample 2,
   ss_1v08_m40C) and THD -52.34 dBc. Runs of that sample with one group of devices drawn
   without mismatch (mm_ok=0, runs diag_*) read -60.3 dBc without MPCP and MPCN, -65.3 dBc
   without MMP and MMN and -61.3 dBc without MQA, MQB, RQA and RQB. Those runs move the draws
   of later devices (the 100 kHz gain moves by up to 0.15 dB), so they show that the three
   groups add in that sample, not their shares. HD2 is now set by the pair, the sinks' share
   of the 10 % left and the quad's own imbalance together, so the -55 dBc aim needs more than
   the pair's area.
   Without mismatch the thd bench reads -58.00 dBc at tt_1v20_27C, -57.71 dBc at
   ss_1v08_m40C, -56.61 dBc at ss_1v08_105C and -46.80 dBc at ff_1v32_105C (HD3 -46.86 dBc).
   At ff_1v32_105C the OTA of f50e59e reads -51.75 dBc in the same deck (run thd_main_ff), with
   15 mV of common mode on n1: that common mode's HD3 had cancelled part of the OTA's own, and
   the OTA's own HD3 at 400 mVpp is 1 to 3 dB higher with the replica at every corner (ota
   bench, -45.0 against -46.0 dBc at ff_1v32_105C).
   The node loops read 49.45 degrees at worst (cmfb bench, ss_1v08_m40C; 48.64 before), the
   power is 4.59 mW at tt_1v20_27C (4.33 mW before), ripple 0.61 to 0.68 dB, attenuation 41.2
   dB at worst and the noise 205.4 uVrms at ss_1v08_105C (runs chk2, noise1; noise and tran on
   02856e9, where settle reads 2.01 us at ss_1v08_m40C).

Model bench stalled by the power-down switch
   With MTD at 24u/0.13u the model bench's transient (extra.sp) stopped at ff_1v32_105C with a
   timestep too small at 20 ps on ib1 (run chk2), so model_gm and model_edge gave no figure
   there. The same deck runs with the OTA of f50e59e, with MTD shorted and with MTD at 0.26u,
   but not with its bulk on vdd or at 48u/0.5u. MTD is 24u/0.26u in revision 7331d87: the
   model bench reads model_gm 217.16 uS at ff_1v32_105C and 177.25 uS at ss_1v08_m40C and
   model_edge 1.30 % at worst (run model3), and the OTA's rows read as before (ota_cm 0.365 uA
   at ss_1v08_m40C, ota_off 0.74 uA at ff_1v32_105C, ota_gyrator_phase -0.16 to 0.12 degrees,
   run ota_run5). The filter benches above ran on b860d88, with the 0.13u switch.

Input capacitance of the replica
   The replica's gates sit on the inputs with their sources on the other side's shunt node,
   so their whole gate capacitance loads the input: the ota bench reads 332 fF per input on the
   schematic against 269 fF before (53 fF from MQE and MQF, 10 fF from the larger CFP), and
   426 fF extracted against 336 fF (inp wiring 154 fF against 115 fF). The gyrator's resonance
   falls by 2.7 % (9.01 MHz at tt_1v20_27C against 9.26 MHz). In the filter the trimmed edges
   hold, but the trim range's top end reads 10.30 MHz at ss_1v08_m40C (row trim_range_high, at
   least 10.5 MHz; 10.80 MHz before), the mid-code edge 7.19 MHz there (7.42 MHz before), and
   the notch sits at 2.791 and 2.794 times the edge at ss_1v08_105C and ff_1v32_105C (row
   notch_place, at most 2.77; run chk2). The OTA's input capacitance is a term of the node budget, so the budget and the
   banks' fixed parts are to be recounted with 428 fF per input.

Node loops at the crossing ss_1v08_m40C_bcs
   The cmfb bench at ss MOS, 1.08 V, -40 C with bcs passives (run cross2, revision b860d88)
   reads 46.52 degrees at worst (nL, code 0000, 0.5 pF), 46.74 degrees on n1 and 55.76 degrees
   on n3, against 45.16 to 45.74 before, which leaves 1.5 degrees to the 48 degrees asked
   there. A 0.5 pF
   common-mode capacitor per wire on nL (18.2 um, run cross_e1) lifts nL to 50.03 degrees but
   takes n1 down to 46.20 degrees (revision 02856e9), and its half value across nL pulls the
   trimmed edge at ss_1v08_m40C to 9.78 MHz, the top of the trim range to 9.79 MHz and the mid-code edge to
   6.94 MHz (run ac_e1), so it was not kept.

Trim range, notch and crossing margin with the replica
   The replica's 427 fF per input (336 fF before) took the top of the trim range to 10.30 MHz
   at ss_1v08_m40C, the notch to 2.79 times the edge at both 105 C corners, and the node loops
   at ss_1v08_m40C_bcs to 46.5 degrees. Attempts, ac and power benches at the four corners on
   revision 8e2fe33 with one change each:

   - Bias core resistor 19.1 um (19.6 um before): the top of the trim range reads 10.47 MHz
     and the power 4.75 mW, and the notch stays at 2.795.
   - 18.6 um: 10.65 MHz, but 4.92 mW of the 5 mW allowed.
   - 18.8 um with C2's fixed part at 15.3 um (14.7 um before): the notch moves to 2.584 to
     2.723, under the window cold. At 15.8 um it reads 2.519 to 2.667.
   - 18.7 um with 15.0 um: 10.58 MHz at the top of the range, the notch at 2.625 to 2.758,
     4.89 mW. This is kept. With 14.9 um the notch reads 2.770 at ff_1v32_105C.

   A 6 um error amplifier output device MO (9 um before) cuts the node loops' gain. The cmfb
   bench at the crossing reads 52.99 degrees (46.46 with 9 um and the new bias) and the four
   corners 55.5 degrees at worst, the thd bench at the four corners -61.8 to -47.7 dBc with the
   nodes' common mode at 4 MHz at most 6.0 mV, and the OTA bench's input-to-output
   common-mode gain at most 0.004 (runs on revision 47c282a before the nodeset tables were
   rewritten). On the schematic OTA the same change read 60.1 against 55.7 degrees.

   The 6 um MO was not kept. It left the error amplifier off balance to carry the sinks'
   current, so an OTA with free outputs sat 16 to 38 mV off vcm (ota bench, cm_offset_mv, 1.6
   to 9.9 mV with 9 um), and in the clean-clone CI run of revision 16de752 the model's edge at
   ff_1v32_105C missed its locked 4 % by reading 5.27 %. The sense pair ME1 and ME2 at 4u/2u
   (4u/1u before) cuts the loops' gain with the pair still balanced: the crossing reads 49.21
   degrees, the four corners 52.16 degrees at worst and the model's edge 2.05 % at
   ff_1v32_105C (CI run of revision 060787c). The 4u/1.6u pair read 48.34 degrees at the
   crossing. A 2 um wide pair cannot be drawn, because its finger has no room for the
   generator's three straps.

Start-up bench operating point with the replica
   In the CI runs of revisions 16de752 and 060787c both operating points of the start-up bench
   at ss_1v08_m40C (eight OTAs as terminations) fail gmin and source stepping and come from
   ngspice's transient fallback, where the OTA without the replica converged by gmin stepping.
   More gmin or source steps, noopiter and gmin=1e-10 did not help. A 1 GOhm shunt on every
   node (rshunt) let source stepping finish but moves the reference current by 0.09 %, and
   nodesets cannot be used there, because the same deck runs uic transients, which ngspice
   starts from the nodesets. The bench's rows hold (start_ratio 1.000, leak 0.02 %), and the
   fallback note is open.

Ten samples of another draw
   ``signoff sim signoff/lpf.toml thd --corner ss_1v08_m40C --samples 10 --seed 2`` on revision
   a7bfc6c, outside CI, extracted OTA: THD reads -49.67 dBc at worst (sample 20005) against
   -53.94 dBc over CI's ten samples, HD2 -49.97 dBc at worst (one sample over the -55 dBc own
   row), and each node's common mode at 4 MHz at most 6.56 mV. Before the cancellation another
   draw had read -41.05 dBc (HD2 -42.3 dBc), so the locked THD row now holds by 9.7 dB in this
   draw. These samples are not added to CI.

Gyrator phase at ss_1v08_105C with the higher bias
   With the bias core's resistor at 18.7 um the integrators' net phase error reads -0.229
   degrees at ss_1v08_105C (-0.12 to 0.09 degrees at the other corners) against the own row's
   -0.2 to 0.2, in the CI runs of revisions 060787c and a7bfc6c on the extracted OTA, where the
   replica alone had read -0.16 to 0.12 degrees. The spread over the corners is 0.32 degrees,
   so a retune of CFP and CFN has about 0.08 degrees to place it in. The retune is not done,
   and the row is pending.
