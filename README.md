# enngmc

enngmc is a third-order elliptic Gm-C low-pass channel filter for the zero-IF receive baseband of an IHP SG13G2 radio chip. Its -3 dB edge is trimmed to 10 MHz within 5 % at every corner by a 4-bit code on pins. The filter is a leap-frog simulation of a doubly terminated RLC ladder (0.5 dB ripple, 40 dB stopband), with the elliptic notch made by floating capacitors between the first and third ladder nodes. It is fully differential on sg13_lv MOS with cap_cmim and rppd, and runs from one 1.2 V supply (1.08 V to 1.32 V, -40 C to 105 C).

## Block diagram

```
              +--[OTA rs]--+ (n1 to n1)         +--[OTA rl]--+ (n3 to n3)
 inp/inn --[OTA in] x2 --> n1 --[OTA 1L]--> nL --[OTA L3]--> n3 = outp/outn
                           n1 <--[OTA L1]-- nL <--[OTA 3L]-- n3
                           n1 ====== C2 (each wire) ======== n3
   C1, CL, C3: 4-bit cap_cmim banks on n1, nL, n3; fixed parts in CL and C2; balance pair on n3
   lpf_bias: constant-gm core on rppd, start-up, en, vcm, eight bias currents
```

Every element of the ladder is an integrator built from identical unit OTAs of 200 uS. Each OTA (lpf_ota) is a linear cross-coupled quad into a folded cascode, with its own resistive common-mode sense and error amplifier. A half-size replica of the quad's output half returns the quad's even-order current to both folding nodes through a PMOS mirror, so the OTA puts almost no common-mode current at twice the tone on its node. The OTAs that drive one node share one common-mode loop. The bias cell sets the OTA current from a constant-gm loop on an rppd resistor, with a cascode that keeps the core's drain voltages off the supply, so Gm follows 1/R and the edge follows 1/(R C), which the trim then corrects.

## Results

Every OTA of the filter is the drawn lpf_ota, extracted with capacitance only and its fingers merged. The bias cell and the banks are simulated from their schematics. The figures come from `signoff run signoff/lpf.toml`, `signoff run signoff/ota.toml` and `signoff run signoff/crossing.toml` (`make signoff`) on revision 79e3619. Each row is the worst over the corners tt_1v20_27C, ss_1v08_m40C, ss_1v08_105C and ff_1v32_105C, or over ten fixed-seed mismatch samples at each of tt_1v20_27C and ss_1v08_m40C where the row says so. The crossing rows run at their own corners: ss_1v08_m40C_bcs for the bias start-up and the node loops, and the two ends of the untrimmed edge's spread, ss_1v08_105C_wcs and ff_1v32_m40C_bcs, each with 0 and 0.5 pF per output, for the edge. Noise is a .noise estimate.

| Row | Limit | Worst result | Where | Status |
|---|---|---|---|---|
| edge_trimmed | at least 9.5 and at most 10.5 | 10.1053 MHz | ff_1v32_105C | met |
| edge_trimmed_mismatch | at least 9.5 and at most 10.5 | 9.77097 MHz | ss_1v08_m40C sample 2 | met |
| edge_midcode | at least 7 and at most 13 | 7.91812 MHz | ss_1v08_m40C | met |
| ripple | at most 1 | 0.635816 dB | ss_1v08_m40C | met |
| ripple_mismatch | at most 1 | 0.653875 dB | ss_1v08_m40C sample 4 | met |
| attenuation | at least 30 | 40.5942 dB | tt_1v20_27C | met |
| attenuation_mismatch | at least 30 | 40.4382 dB | tt_1v20_27C sample 8 | met |
| thd | at most -40 | -47.4267 dBc | ff_1v32_105C | met |
| thd_mismatch | at most -40 | -53.0207 dBc | tt_1v20_27C sample 7 | met |
| noise | at most 250 | 200.4287 uVrms | ss_1v08_105C | met |
| power | at most 5 | 4.91503 mW | tt_1v20_27C | met |
| cmfb_phase_margin | at least 45 | 49.7301 deg | ss_1v08_105C | met |
| bias_startup | at least 0.95 and at most 1.05 | 0.999999 | tt_1v20_27C | met |
| model_edge | at most 4 | 0.953296 % | ff_1v32_105C | met |
| model_ideal | at most 0.1 | 3.995e-10 dB | tt_1v20_27C | met |
| function_gain_typical | at least -1 and at most 1 | -0.308677 dB | tt_1v20_27C | met |
| function_rejection_typical | at least 30 | 40.6172 dB | tt_1v20_27C | met |
| function_gain | at least -1 and at most 1 | -0.478361 dB | ss_1v08_105C | met |
| function_rejection | at least 30 | 40.6172 dB | tt_1v20_27C | met |
| thd_hd2 | at most -65 | -95.6979 dBc | ss_1v08_m40C | met |
| bias_leak | at most 1 | 0.26517 % | ff_1v32_105C | met |
| settle | at most 10 | 2.621 us | ss_1v08_m40C | met |
| bank_recovery | at most 1 | 0.2951796 us | ss_1v08_m40C | met |
| ripple_08 | at most 0.8 | 0.635816 dB | ss_1v08_m40C | met |
| ripple_08_mismatch | at most 0.8 | 0.653875 dB | ss_1v08_m40C sample 4 | met |
| model_gm | at least 176.3 and at most 227.5 | 225.938 uS | ff_1v32_105C | met |
| notch_depth | at least 10 | 18.6117 dB | ff_1v32_105C | met |
| notch_place | at least 2.61 and at most 2.77 | 2.74044 | ss_1v08_105C | met |
| trim_range_high | at least 10.5 | 10.9043 MHz | ss_1v08_m40C | met |
| trim_range_low | at most 9.5 | 8.82083 MHz | ff_1v32_105C | met |
| node_cm_2f | at most 10 | 5.64456 mV | ss_1v08_m40C | met |
| node_cm_2f_mismatch | at most 10 | 5.80785 mV | ss_1v08_m40C sample 2 | met |
| thd_hd2_mismatch | at most -55 | -54.0521 dBc | ss_1v08_m40C sample 9 | missed, pending |
| thd_46dbc_mismatch | at most -46 | -53.0207 dBc | tt_1v20_27C sample 7 | met |
| model_thd | at most 1.5 | 12.1231 dB | ss_1v08_m40C | missed, pending |
| ota_cmfb_phase_margin | at least 45 | 54.4876 deg | ss_1v08_105C | met |
| ota_cm_gain | at most 0.2 | 0.002651132 | ss_1v08_105C | met |
| ota_gm_rout | at least 100 | 77.73798 | ss_1v08_105C | missed, pending |
| ota_swing_gm | at most 1 | 0.01216912 % | ss_1v08_105C | met |
| ota_swing_gout | at most 1.25 | 1.505339 | ss_1v08_105C | missed, pending |
| ota_cm_current_2f | at most 0.5 | 0.343054 uA | ss_1v08_m40C | met |
| ota_off_idd | at most 1 | 0.7443624 uA | ff_1v32_105C | met |
| ota_off_gout | at most 1 | 0.5386083 % | ff_1v32_105C | met |
| ota_gyrator_phase | at least -0.2 and at most 0.2 | -0.17123 deg | ss_1v08_105C | met |
| crossing_startup | at least 0.95 and at most 1.05 | 1 | ss_1v08_m40C_bcs | met |
| crossing_leak | at most 1 | 0.0129292 % | ss_1v08_m40C_bcs | met |
| crossing_cmfb | at least 48 | 49.1506 deg | ss_1v08_m40C_bcs | met |
| crossing_edge_trimmed | at least 9.5 and at most 10.5 | 9.71051 MHz | ss_1v08_105C_wcs load_pf=0.5 | met |
| crossing_edge_midcode | at least 7 and at most 13 | 7.13047 MHz | ss_1v08_105C_wcs load_pf=0.5 | met |

The notch lies 18.6 dB to 20.3 dB below the rebound, at 2.641 to 2.740 times the trimmed edge, and the rebound sets the attenuation at every corner. Each node's common mode at 4 MHz is at most 5.8 mV with the quads' even-order current cancelled in every OTA (0.14 to 0.34 uA per wire left at the OTA's output), and HD2 with mismatch reads -54.05 dBc at worst against the own -55 dBc row, which is pending. Of the six planted faults on the filter, bias_ratio (edge_midcode), bias_ratio_model (model_gm, at every corner) and bank_weight_notch (notch_place) are caught. The bank-weight slip stays inside edge_trimmed, edge_midcode and trim_range_low, so those three entries are listed misses. Every operating point of the run converges without ngspice's transient fallback. The drawn OTA takes 80991 um2 (signoff's area figure). The untrimmed edge spreads from 7.13 MHz at ss_1v08_105C_wcs to 12.63 MHz at ff_1v32_m40C_bcs, and the trim reaches 9.71 MHz and 10.28 MHz there at codes 0000 and 1111, so the edge is held within 5 % at both ends (crossing_edge_trimmed and crossing_edge_midcode). The other crossings of the corner ranges are recorded in doc/crossings.rst (`make crossings`, outside CI), where the own rows on the ends of the trim range miss at the hot wcs crossings and at ff_1v32_m40C_bcs, because the trim uses its end codes there (signoff/pending). Every open item, with its reason, is listed in `signoff/pending`, which `make test` prints.

### CI time

`make test` runs signoff/lpf.toml with signoff/crossing.toml and signoff/ota.toml beside it, because the filter's fault runs leave most cores idle. The clean-clone run of revision 16dbd47 took 16.6 minutes of wall time on 8 cores (84 CPU minutes in all): the lpf rows 605 s and the lpf faults 356 s, with the other two configurations inside that time. The lpf rows spent about 75 CPU minutes, each run timed from its deck to its last output:

| Bench | Runs | CPU minutes | Longest run |
|---|---|---|---|
| thd | 24 | 22.2 | 72 s |
| ac | 24 | 11.8 | 42 s |
| tran | 4 | 10.8 | 189 s |
| model_thd | 4 | 9.9 | 180 s |
| startup | 4 | 9.1 | 149 s |
| model | 4 | 6.1 | 98 s |
| cmfb | 4 | 3.0 | 48 s |
| noise, power, bank | 9 | 2.0 | |

The clean-clone run of revision a7bfc6c took 9.9 minutes and about 46 CPU minutes for the lpf rows on an earlier machine. On the machine of this run, an ac run at tt_1v20_27C alone takes 13.6 s on revision 16dbd47 and 18.3 s on revision a7bfc6c, and no operating point of the CI run needs gmin stepping or the transient fallback, so the longer times come from the machine, not the benches.

The run of revision 58a1caa took 32.6 minutes and about 151 CPU minutes. The cost went down because the filter benches start from nodeset tables, the trim search reuses its sweeps, the thd transient settles for 1.5 us at 2.5 ns steps, and the model bench solves its operating points once (doc/failures.rst, bench cost and model bench run time).

## Pins

| Pin | Direction | Level |
|---|---|---|
| inp, inn | input | common mode at vcm, 200 mVpp differential full scale |
| outp, outn | output | integrator node n3, at most 0.5 pF per side, no resistive load |
| vcm | output | common-mode reference for the stage ahead, decoupled inside |
| en | input | 1.2 V CMOS, high to run |
| t3, t2, t1, t0 | input | 1.2 V CMOS, static trim code, mid-code 1000 |
| vdd, vss | supply | 1.2 V |

## Getting started

You need a machine with the IHP SG13G2 PDK under `PDK_ROOT`, and these tools on the path:

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation, with the PDK's OSDI models |
| xschem 3.4 | netlisting the leaf schematics |
| Magic 8.3 | drawing lpf_ota from layout/lpf_ota.tcl |
| KLayout 0.30 | the layout picture (`make layout-png`) |
| OpenVAF | compiling the behavioural OTA (model/lpf_ota.va) for ngspice |
| gnuplot | the datasheet plots (`make plots`), outside CI |
| Tcl 8.6 with tcltest | the ladder script, the bench measurements and their tests |
| signoff | the project's sign-off: it runs the benches at every corner and holds each figure to the specification |

Set the kit and build the netlists, the error budget and the AC response at tt_1v20_27C:

```
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
make
```

`make test` is what CI runs (through `.ci/run`): it builds everything from source, runs the script tests, then `signoff run` on every configuration in `signoff/`, and prints the open items. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list.

While you work on one bench, run it at one corner with `signoff sim signoff/lpf.toml BENCH --corner tt_1v20_27C`.

These targets run outside CI and rewrite the records and plots in doc/:

| Target | Writes |
|---|---|
| `make model-card CORNER=...` | build/model/cards/CORNER.spice, the model card from the model bench, and CORNER.run beside it with the revision and the bench run that wrote it |
| `make sweep-codes` | doc/sweep_codes.rst and .png, the model ladder's edge at every code at the four corners |
| `make sweeps` | doc/sweeps.rst and its plots, the model ladder at the four corners: THD against level (`make sweep-thd`), two-tone IM3 (`make sweep-im3`), blockers at 25 MHz and 40 MHz (`make sweep-blockers`), and the model's run time against the transistors' (`make sweep-speed`). Each corner takes its card from build/model/cards, and a missing or stale card is made first |
| `make plots` | doc/ac_response.png and doc/noise_density.png at the four corners (transistors) |
| `make crossings` | doc/crossings.rst, the shortest benches at the crossings of the corner ranges |
| `make area` | the area estimate printed (drawn OTA from OTA_AREA, the rest from device sizes) |

The datasheet (doc/datasheet.rst) collects the figures with their sources and runs.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols (lpf_ota, lpf_bias, lpf_cbank_c1, lpf_cbank_cl, lpf_cbank_c2) and the project's xschemrc |
| netlist/ | lpf_core.spice (the ladder, bias and banks), lpf_top.spice (the filter), and lpf_ideal.spice and lpf_rlc.spice (the ideal Gm-C ladder and its RLC prototype, generated by model/ladder.tcl) |
| benches/ | ngspice testbenches, the shared fixture and trim search, measure.tcl, and plot.tcl for the datasheet plots |
| model/ | lpf_ota.va (the behavioural OTA), ladder.tcl (the prototype, the error budget and the ideal ladders), ideal.tcl (the ideal bench), characterise.tcl, card.tcl and ota_card.sp (the model bench) |
| sweeps/ | the long sweeps of the model ladder outside CI: sweep.toml and sweep_codes.tcl for the trim codes, and sweeps.toml, sweeps.tcl, spectrum.tcl and the sweep decks (sweep_thd.sp, sweep_im3.sp, sweep_blockers.sp, sweep_speed.sp) for linearity and run time |
| layout/ | lpf_ota.tcl, the Magic script that draws the OTA, extract.toml and merge_fingers.tcl for its extracted netlist, png.py for its picture, and area.tcl for the area estimate (`make area`) |
| crossings/ | the configuration and record script of the crossing runs (`make crossings`) |
| signoff/ | the sign-off configurations of the filter (lpf.toml), of the drawn OTA (ota.toml, with the block bench and the gyrator bench) and of the crossing cases kept in CI (crossing.toml), the copied limits and the pending list |
| tests/ | tcltest files, with inputs written here in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the datasheet, the error budget, the crossing record and the sweep records (generated), the design review, the design failure notes, and the plots |

## Layout

One lpf_ota, with its sense network and error amplifier, is drawn by `layout/lpf_ota.tcl` in Magic from the kit's device generators, and every OTA of every filter bench is that drawn OTA, extracted with capacitance only. `make layout` writes `build/layout/lpf_ota.gds`. `make extract` has signoff extract it with Magic (`layout/extract.toml`) and then merges the parallel fingers that Magic writes as separate devices back into multi-finger devices (`layout/merge_fingers.tcl`, to `build/merged/lpf_ota.spice`). The merge keeps every net, device size and capacitor, and signoff checks the merged netlist against the schematic before any bench uses it. Without it, the 331 single-finger devices of each OTA make the filter's operating point fail to converge at ss_1v08_m40C. `signoff run signoff/ota.toml` checks the drawn OTA alone (DRC, LVS, its block bench on the extracted netlist), and `make layout-png` redraws `doc/lpf_ota_layout.png`.

Sizes and terminals are in the device table at the top of the script, and the placement rows below it set the order of the units, bottom to top. The two halves are mirror images about the vertical axis x = 0. Each device has a partner, the device whose terminals are its own with every p net swapped for its n net (inp and inn, outp and outn, fp and fn, dp and dn, gp and gn, xp and xn, sp and sn, sa and sb, sc and sd, ea and eb, ga and gb, rp and rn, se and sf), and the script stops unless every row reads the same from both ends with each entry replaced by its partner. Shared devices sit on the axis or as mirrored pairs: a few power-down switches of equal size on neither half's nets are listed as partners by name. Units right of the axis are drawn turned sideways, with their straps and risers mirrored. A MOS device that appears k times in the rows is split into k units of ng/k fingers, so interleaving is a matter of the order in a row. The table keeps each device's ng as the schematic has it, because Magic extracts every finger as a device of its own and the filter's simulation time grows with the finger count. To add or resize a device, you edit its table line and, for a new device or a new unit count, its placement row.

The quad is common-centroid in two rows with the degeneration resistors between them. MQA to MQD have two 4.5 um fingers each (ng=2 in the schematic), one unit in each row, and each device's two units lie on a diagonal about the centre (upper row MQC MQA MQB MQD, lower row MQD MQB MQA MQC), with a dummy of one quad finger at each end of the four quad units in both rows (the shunts MSN and MSP sit beyond the dummies in the lower row). Each of XRQA to XRQD sits directly over the lower unit of its device. The replica MQE and MQF sits in the lower quad row between the dummies and the outer quad units, with XRQE and XRQF at the ends of the resistor row. The folding sources' row holds the cancelling mirror, MPCN, MPD and MPCP, with the diode MPD on the axis. The phase-lead capacitors XCFP and XCFN sit side by side on the axis of the capacitor row.

Each row lifts its nets on Metal4 risers to a channel of Metal5 tracks above it. A net lifted left of the axis takes the track of its own name and one lifted right of it the track of its mirror, so the two halves of a channel are mirror images. Every net has a Metal4 spine on each side that it is lifted on, the left one for its name and the right one at the mirror place of its partner. Each spine takes the place nearest the axis that clears the rows it passes and the spines placed before it, in the order set in the script: the outputs, folding nodes and other signal nets nearest the rows, then vss and the bias nets, then the common-mode and error amplifier nets outermost. The track that joins a net's two spines runs in the channel of the net's top row, partners on neighbouring tracks and every pair between vss shields, so both partners see the same neighbours. A channel that holds input or cascode gate nets and common-mode or error amplifier nets also gets a vss track between them. The folding nodes and the outputs are kept a double pitch from their neighbours (the `quiet` list in the script).

`make balance` reads the merged netlist and prints the wiring capacitance of each p net and its n net (inp/inn, outp/outn, fp/fn, dp/dn, gp/gn, xp/xn, sp/sn), and fails when a pair differs by 5 % or more or a net is missing. The drawn OTA balances within 0.51 % (sp against sn, `make balance` on the extracted layout of revision 24c98dc), and `make test` runs the check.

A resistor is always one rppd device. It appears in a row once for each straight finger, its entries must be adjacent, and the kit's snake geometry folds it. Never split a resistor into segments in series. With the common-mode loop of this revision, even two segments of a sense resistor make the filter's operating point fail gmin stepping, and the fallback to source stepping made the ac bench several times slower. The sense resistors XRSP and XRSN (14 fingers) and the cross-gate resistors XRXA and XRXB (6 fingers) are folded side by side in the top row, with both ends of each at the top. Magic measures each bend of a snake about 0.5 to 0.6 um long, so the script draws the fingers 0.58 um shorter per bend, and XRSP and XRSN extract 0.09 % short and XRXA and XRXB 0.03 % short, inside the 1 % that LVS allows. The generator leaves 0.13 um of poly out at a snake's second contact, so the script flattens each snake into the top cell and fills the gap. Magic also gives every rppd device a body node that only capacitors touch (signoff ties it to ground through 1e15 Ohm). The schematic's estimated wire loads are not drawn, so the OTA schematic has none.

![lpf_ota layout](doc/lpf_ota_layout.png)

## Benches

| Bench | Prints | Definition |
|---|---|---|
| ac | f3db_mhz, f3db_mid_mhz, ripple_db, atten_db, notch_db, notch_ratio, f3db_code0_mhz, f3db_code15_mhz | edge 3 dB below the gain at 100 kHz, after trim and at code 1000. Ripple is the spread of the gain from 100 kHz to 8 MHz. Attenuation is the gain at 100 kHz less the highest gain from 25 MHz to 200 MHz. On the trimmed sweep, joined with a fine sweep of 0.12 MHz steps from 22 MHz to 34 MHz, the notch is the first local minimum of the sampled gain above 1.5 times the edge (the lowest point up to 200 MHz where there is none): notch_ratio is its frequency over the trimmed edge, with the frequency placed between the points of the fine sweep by the vertex of the parabola through the three power gains around the minimum, and notch_db the highest gain from the notch to 200 MHz less the notch gain. The edges at codes 0000 and 1111 come from the trim search's sweep (60 linear points to 20 MHz). |
| thd | thd_dbc, hd2_dbc, hd3_dbc, vout_mvpp, cm2_n1_mv, cm2_nl_mv, cm2_out_mv, cm2_max_mv | 2 MHz tone set for 200 mVpp differential at the output, harmonics 2 to 10 over the four periods after 1.5 us of settling, at steps of 2.5 ns. cm2 is the amplitude at 4 MHz of the common mode of n1, nL and n3 (the outputs) over the same periods, and cm2_max_mv the largest of the three |
| noise | vn_uvrms | .noise of the differential output, integrated from 100 kHz to 10 MHz |
| power | total_mw | supply power averaged over a settled transient at code 1000 |
| tran | gain_db, rejection_db, settle_us, cm_dev_mv | supply ramp of 1 us with en high, then from 11 us a 1 MHz wanted tone and a 40 MHz blocker of 100 mVpp each |
| cmfb | pm_deg | lpf_core with one node's common-mode loop broken by a double-injection probe, the others closed, at codes 0000 and 1111 and loads 0 and 0.5 pF |
| startup | start_ratio, leak_pct | lpf_bias after 1 us and 1 ms supply ramps, en raised after the ramp, and en toggled, against a run started at its operating point |
| bank | c1_code8_pf and others, c2_recover_us | the three banks at 10 MHz, and the C2 switch recovery after the wires step to 0.6 V |
| model | edge_error_pct, model_gm_us, the characterisation figures and every card parameter | command bench (`model/characterise.tcl edge`): characterises the extracted OTA biased by lpf_bias at the corner, writes the model card, trims the model ladder, and compares its -3 dB edge with the transistor ladder's at the same code |
| model_thd | model_thd_dbc, ota_thd_dbc, thd_error_db, thd_error_abs_db, and the figures of model | command bench (`model/characterise.tcl thd`): the same characterisation and trim, then both ladders at the model's code in the thd bench's fixture and transient (2 MHz, level set for 200 mVpp differential output, harmonics 2 to 10), and the model's THD less the transistors'. It is a bench of its own so that the planted fault on model_gm runs only the shorter model bench |
| ideal | error_db, error_mhz, notch_mhz | command bench (model/ideal.tcl), run once: the ideal Gm-C ladder (eight model OTAs of exactly 200 uS and ideal capacitors) against the RLC prototype less its 6.02 dB, largest difference in dB from 5 kHz to 50 MHz |

Trimmed benches first search the code: a binary search over the four bits, then both codes on each side of 10 MHz, keeping the nearer. Those two codes were swept in the binary search unless the code is 0000, so their edges are reused. The code is stepped with `alter` on the four trim-pin sources, so one run keeps its mismatch sample, and the search stops with an error if the output offset at mid-code moved. Sources are 1 kOhm rppd resistors per wire with common mode at vcm, and each output carries a cap_cmim load of load_pf picofarads, a parameter of `benches/filter.inc` that is 0.5 unless a row sets it (0 leaves the load off). The crossing rows on the edge run at 0 and 0.5.

The ac and thd benches solve with KLU (`.options klu`). The noise bench keeps the default solver, because KLU breaks .noise. The ac, thd, noise and power benches start their operating points from `benches/nodeset.inc`, each named net of the filter at its value in the nominal run at ss_1v08_m40C. The cmfb bench takes the core's part of it (`benches/nodeset_core.inc`), and the gyrator bench and the OTA block bench take their own tables (`benches/nodeset_gyrator.inc`, `benches/nodeset_ota.inc`). The tran bench takes none, because ngspice would start its uic transient from them. From there each operating point converges in 0.2 s to 0.6 s without gmin stepping at the four corners and in the mismatch samples, where stepping took 1.5 s to 4 s and in some cold samples failed to ngspice's transient fallback (doc/failures.rst). The tables hold the extracted OTA's net names and values, so they are rewritten when the OTA changes. A net that no longer exists is skipped with a warning, and an operating point that needs gmin stepping again says so in the run log. To rewrite one, replace every control block of a nominal run's deck at ss_1v08_m40C (thd for the filter, gyrator for the gyrator, ota for the OTA block bench) with one that holds `op`, `set filetype=ascii` and `write op.raw all`, run it with `ngspice -b` in its folder, and print the lines with `tclsh benches/nodeset.tcl op.raw PREFIX LEAVE_OUT...`: prefix `xdut.xcore.` leaving out `xdut.xcore.xbias.rq` and `xdut.xcore.xbias.rs` for the core, an empty prefix leaving out `vdd`, `vss` and `ens` for the gyrator, and an empty prefix leaving out `vdd`, `vss`, `vddg` and `ens` for the OTA block bench. The script leaves out device nodes, self-heating nodes, numbered nodes in kit cells and the nets that the layout names by position.

`benches/ota.sp` is the block testbench of one OTA. Every OTA copy in it takes its bias current and vcm from one lpf_bias at the same corner, with en high through 1 kOhm, and it probes only nets and zero-volt sources, so it runs unchanged on an extracted OTA. It prints the figures below. `benches/ota_sat.sp` runs on the schematic only and prints the worst saturation margin of every MOS of one OTA with 100 mV of swing per wire, on the outputs (sat_margin_mv) and on the inputs (sat_in_margin_mv), and the operating point. `make ota CORNER=ss_1v08_105C` runs both at one corner. `signoff/ota.toml` runs `benches/ota.sp` on the extracted OTA for the row ota_cmfb_phase_margin (cm_pm_deg) and the project's own rows on cm_gain and headroom.

| Figure | Definition |
|---|---|
| gm_us | differential Gm at 100 kHz, outputs held at vcm |
| gm_rout, excess_deg, phase_err_deg | Gm over the output conductance, excess phase of Gm, and excess phase less 57.3/gm_rout degrees, at 10 MHz |
| cout_ff, cin_ff | output and input capacitance at 10 MHz |
| cm_dc_db, cm_ugf_mhz, cm_pm_deg | own common-mode loop broken between cmo and cmi, 1 pF per output, double injection |
| cm_gain | output over input common mode at 10 kHz, own loop closed, 0.5 pF per output |
| gm_swing_pct, gout_swing_ratio | worst drop of Gm (%) and worst rise of output conductance with the outputs 100 mV either side of vcm, both signs |
| noise_f | output noise current over 4kT Gm at 20 MHz |
| hd3_200_dbc, hd3_400_dbc | HD3 of the output current at 2 MHz for 200 mVpp and 400 mVpp differential input, outputs into 2.5 kOhm |
| hd3_200_sign, hd3_400_sign | +1 where that third harmonic compresses the output current, -1 where it expands it |
| idd_ua | supply current of one OTA with its ibias |
| cm_offset_mv | output common mode of a free OTA less vcm |

### Behavioural OTA

The model bench writes a card for model/lpf_ota.va at each corner from the block bench and from `model/ota_card.sp`, which runs more copies of the extracted OTA on the same lpf_bias. The model's output current per wire is gm (1 + kc vic) (v - c3 v^3 - c5 v^5) through the excess-phase pole tp and zero tz, where v is the differential input held flat beyond vmax and vic is the input common mode less vcm. Each output also draws k2 v^2 and sources gcc vic + ccc dvic/dt in common, and each OTA closes its own common-mode loop on its outputs. The OTAs of one node add their loops on that node, as the shared cmo and cmi nets do in the ladder, so the card leaves those pins unused.

| Parameter | Meaning | From |
|---|---|---|
| gm, go, co, ci, cf, tp, tz | Gm, output conductance, output and input capacitance per wire, input-to-output capacitance, excess phase | gm_lf, the 10 MHz figures and crev_ff |
| nf, kf | white noise factor and flicker density at 1 Hz | noise_f, sn_10k and sn_20m |
| c3, c5 | cubic and fifth-order terms, fitted to both HD3 levels with their signs | hd3_200_dbc, hd3_400_dbc and their signs |
| vmax | differential input held flat: the first peak of the polynomial, or where a negative c5 returns its slope to one, and never under the largest characterised peak (0.2 V) | c3, c5 |
| k2 | even-order current drawn from each output per square volt of differential input | icm2_ua |
| kc | relative change of Gm per volt of input common mode | gm_cmlow_us, gm_cmmid_us, gm_cmhigh_us |
| ccm, cicm | common-mode output and input capacitance per wire (the rest of co and ci sits between the wires) | ccm_ff, cicm_ff |
| gcc, ccc | common-mode current sourced into each output per volt of input common mode | gcc_us, ccc_ff |
| gcm, tcm, tlead | loop correction per wire at DC, the loop's pole, and a lead that cancels the output pole of the probe's load | cm_dc_db, cm_ugf_mhz, cload_ff, ccm_ff |
| tlag | a second pole of the loop, set so that a model OTA with free outputs carries the transistors' common mode at twice the tone | vcm2_mv and icm2_ua |

The figures of `model/ota_card.sp` are listed below. Every copy takes the tone or the AC drive through the same 1 kOhm rppd per wire and the same copy of vcm as the block bench.

| Figure | Definition |
|---|---|
| crev_ff | reverse capacitance from the outputs to the inputs at 10 MHz |
| sn_10k, sn_20m | output noise current density at 10 kHz and 20 MHz |
| icm2_ua | common-mode current per wire at 4 MHz with the outputs held at vcm, 200 mVpp differential at 2 MHz in, sourced out of the outputs and signed against vid^2 (negative when the OTA draws current at the input peaks) |
| vcm2_mv | output common mode at 4 MHz of a free OTA with the same input, 1 pF per output, own loop closed |
| gm_cmlow_us, gm_cmmid_us, gm_cmhigh_us | Gm at 100 kHz with the input common mode 25 mV under, at and over vcm, own loop closed, 1 pF per output, outputs tied only by an ammeter |
| ccm_ff, gocm_us | common-mode output capacitance and conductance per wire at 4 MHz, loop opened for AC, inputs at vcm |
| cicm_ff, gcc_us, ccc_ff | input common-mode capacitance per wire, and the common-mode current into the held outputs per volt of input common mode, at 4 MHz |
| cload_ff | the 1 pF cap_cmim of the loop probe alone |

Distortion in the ladder comes largely through the common mode. Each OTA's quad draws a current at twice the tone that is even in its input, the node's loop leaves a common mode of about 20 mV at 4 MHz on the node, and the Gm of every OTA that the node drives moves with it. A model that carries only the cubic term reads the ladder several dB too linear.

The figures of the model_thd bench listed below come from `make signoff` on revision 79e3619 (the edge error is the model bench's). The own row model_thd holds the model ladder's THD within 1.5 dB of the transistors'. It holds at ss_1v08_105C and ff_1v32_105C and misses at tt_1v20_27C and ss_1v08_m40C, where the transistors' third harmonic nearly cancels and the card has no term for the replica's cancellation (signoff/pending, doc/failures.rst).

| Corner | Code | Model THD | Transistor THD | Difference | Edge error | Gm | c3 | c5 | icm2_ua | kc |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | 0110 | -52.26 dBc | -55.27 dBc | +3.01 dB | 0.37 % | 209.1 uS | 0.704 | -1.07 | -0.0066 | 0.118 /V |
| ss_1v08_m40C | 0010 | -53.99 dBc | -66.11 dBc | +12.12 dB | 0.26 % | 188.6 uS | 0.805 | -20.4 | -0.177 | 0.070 /V |
| ss_1v08_105C | 0111 | -52.86 dBc | -53.38 dBc | +0.52 dB | 0.74 % | 205.4 uS | 0.594 | 3.37 | -0.0052 | 0.133 /V |
| ff_1v32_105C | 1011 | -48.53 dBc | -47.15 dBc | -1.38 dB | 0.95 % | 225.9 uS | 1.026 | -1.05 | 0.043 | 0.049 /V |

`benches/gyrator.sp` is two OTAs as a gyrator, wired as x1l and xl1 in lpf_core, with a cap_cmim across each node that puts the resonance near 10 MHz at tt_1v20_27C, each node's common-mode loop closed and one lpf_bias at the corner. A test current goes into each node in turn, and `benches/measure.tcl gyrator` turns the node voltages into the figures below. It probes only nets, and `signoff/ota.toml` holds its own row ota_gyrator_phase (within 0.2 degrees either side) on the drawn OTA.

| Figure | Definition |
|---|---|
| gyr_phase_err_deg | net phase error of each integrator as the ladder sees it, lag positive, the larger of the two with its sign: excess phase at 10 MHz less the node loss at unity integrator gain, fitted from 7 MHz to 14 MHz |
| gyr_err_ab_deg, gyr_err_ba_deg | the same for each integrator |
| gyr_excess_deg, gyr_loss_deg | the two parts, averaged over both integrators |
| gyr_f0_mhz, gyr_q, gyr_loop_err_deg | resonance of node a, its Q (negative where the resonator gains), and -28.65/Q degrees, the mean error at the resonance |

The phase-lead capacitors of the OTA cancel in a gyrator if they are tied to the outputs, which is why the block bench's phase_err_deg alone does not judge the integrator. Without its nodeset table the gyrator bench's operating point at ss_1v08_m40C is reached only by ngspice's transient fallback, and so is every operating point of the OTA block bench there.

`benches/ota_off.sp` runs one OTA with en low beside a running one, on the running one's common-mode nets as on a live node, and prints the stopped OTA's supply current (idd_off_ua) and its output conductance at 10 MHz over the running one's (off_gout_pct). `signoff/ota.toml` holds both to own rows, ota_off_idd and ota_off_gout.

Note that the inputs, output holds and loads of the block bench sit on a copy of vcm (a unity-gain controlled source). The currents of the holds would otherwise move the bias cell's vcm output, which drives only gates in the filter. Each AC injection runs in its own analysis, because every copy couples into the shared vcm net through its error amplifier.
