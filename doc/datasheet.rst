enngmc channel filter
=====================

enngmc is a third-order elliptic low-pass filter for the zero-IF receive baseband of an IHP
SG13G2 radio chip. It passes the wanted channel up to a -3 dB edge of 10 MHz, which a 4-bit
code on pins trims to within 5 % at every process, supply and temperature corner, and it places
a notch at 2.64 to 2.74 times the trimmed edge (26.3 MHz to 27.7 MHz) that holds at least 40 dB of
attenuation from 25 MHz to 200 MHz at the four corners. The filter
is a fully differential Gm-C leap-frog simulation of a doubly terminated RLC ladder with 0.5 dB
of ripple. Eight identical 200 uS transconductors (lpf_ota) make the two terminations, the
input and the two gyrators of the series inductor, and floating capacitors between the first
and third ladder nodes make the notch. A constant-gm bias cell (lpf_bias) sets every OTA's
current from an rppd resistor, so the edge follows 1/(R C), and the trim corrects what is left.

.. image:: ac_response.png
   :alt: Trimmed AC response at the four corners

The trimmed response at the four corners (`make plots` on revision d1c30aa, transistors with the
extracted OTA).

Pins
----

============== ========= =================================================================
Pin            Direction Description
============== ========= =================================================================
inp, inn       input     differential input, common mode at vcm
outp, outn     output    differential output (the third ladder node), at most 0.5 pF per
                         side and no resistive load
vcm            output    common-mode reference from lpf_bias, for the stage ahead
en             input     1.2 V CMOS, high to run
t3, t2, t1, t0 input     1.2 V CMOS trim code, static, t3 the most significant bit
vdd, vss       supply    1.2 V supply and ground
============== ========= =================================================================

Operating conditions
--------------------

=============================== ======================= ==========================================
Condition                       Range                   Note
=============================== ======================= ==========================================
Supply vdd                      1.08 V to 1.32 V        1.2 V typical
Junction temperature            -40 C to 105 C
Input common mode               vcm                     0.53 V to 0.62 V over the corners
Source impedance                1 kOhm per wire         as in every testbench
Load                            at most 0.5 pF per side capacitive only
Output level                    200 mVpp differential   the level at which THD is specified
=============================== ======================= ==========================================

Operation
---------

Raise en with the supply up, or let the supply ramp with en high. The bias cell starts on its
own (its start-up leg turns off once the core runs). After a 1 us supply ramp with en high,
every node's common mode settles within 5 mV of its final value 2.62 us after the ramp ends at
ss_1v08_m40C, its slowest corner, and within 2.03 us at the other corners (tran bench, run C).
A faster ramp or en raised with the supply already up takes longer: copies of the tran bench
outside CI read 2.8 us after a 0.1 us ramp, and 3.1 us after en rises at the end of a 1 us ramp,
at ss_1v08_m40C on revision 45175cd, which has the same bias cell. The inputs must sit at the vcm
that the filter puts out, because each OTA's input stack has only the headroom that vcm leaves at
1.08 V.

The trim code sets every integrating and floating capacitor of the ladder at once, so the notch
follows the edge. Each code step adds 2.6 % of the mid-code capacitance on n1 and n3 and 3.8 % on
nL, and a higher code lowers the edge. The code must be chosen for each part and each operating point:

1. Set the code to 0000.
2. For each bit from t3 down to t0, set the bit, measure the -3 dB edge against the gain at
   100 kHz, and keep the bit if the edge is still above 10 MHz.
3. Measure the edge at the code found and at the next code up, and keep whichever is nearer to
   10 MHz.

This is the search that every trimmed testbench runs. It found 0110 at tt_1v20_27C, 0010 at
ss_1v08_m40C, 0111 at ss_1v08_105C and 1010 at ff_1v32_105C (run C), where the untrimmed edge at
mid-code 1000 lies between 7.92 MHz and 10.73 MHz. Over the whole range of process, supply,
temperature and passives, the untrimmed edge is lowest with slow MOS and wcs passives at 1.08 V
and 105 C (7.13 MHz at ss_1v08_105C_wcs with 0.5 pF per output) and highest with fast MOS and bcs
passives at 1.32 V and -40 C (12.63 MHz at ff_1v32_m40C_bcs with no load). Code 0000 gives
9.71 MHz at the first and code 1111 gives 10.28 MHz at the second, so the trim brings the edge
into the window at both ends of its spread, with 0 and 0.5 pF of load (run C).

Each lpf_ota also has a power-down input, en, which the filter ties high. With en low the OTA
takes its bias current to vss, opens its common-mode and sense paths and leaves its output
nets with at most 1 % of a running OTA's conductance, so a stopped OTA can stay on a live node.

Characteristics
---------------

Each figure is the worst over the four corners tt_1v20_27C (typical, 1.2 V, 27 C),
ss_1v08_m40C (slow, 1.08 V, -40 C, high passives), ss_1v08_105C (slow, 1.08 V, 105 C, low
passives) and ff_1v32_105C (fast, 1.32 V, 105 C, low passives), or over ten fixed-seed mismatch
samples at each of tt_1v20_27C and ss_1v08_m40C where the row says so. The source column says what was simulated:

* transistors: every OTA is the drawn lpf_ota, extracted with capacitance only, and the bias
  cell and banks are their schematics;
* drawn OTA: one extracted lpf_ota biased by lpf_bias;
* model: the filter with the Verilog-A OTA, characterised from the extracted OTA at the same
  corner, in each of the eight places.

Every figure of the tables comes from run C, `make signoff` on revision 79e3619
(signoff/lpf.toml, signoff/ota.toml and signoff/crossing.toml), unless the text names another
run. Run C also holds the edge at ss_1v08_105C_wcs and ff_1v32_m40C_bcs, the two ends of the
untrimmed edge's spread, with 0 and 0.5 pF per output.

Noise figures are .noise estimates.

Filter
~~~~~~

========================================== ===================== ======================== ======================== ============== ====
Figure                                     Limit                 Worst                    Where                    Source         Run
========================================== ===================== ======================== ======================== ============== ====
-3 dB edge after trim                      9.5 MHz to 10.5 MHz   9.96 MHz to 10.11 MHz    every corner             transistors    C
-3 dB edge after trim, spread's ends       9.5 MHz to 10.5 MHz   9.71 MHz to 10.27 MHz    ss wcs hot, ff bcs cold  transistors    C
-3 dB edge after trim, mismatch            9.5 MHz to 10.5 MHz   9.77 MHz to 10.19 MHz    20 samples               transistors    C
-3 dB edge at mid-code 1000, before trim   7 MHz to 13 MHz       7.92 MHz to 10.73 MHz    ss_1v08_m40C, ff         transistors    C
Mid-code edge, spread's ends               7 MHz to 13 MHz       7.13 MHz to 12.63 MHz    ss wcs hot, ff bcs cold  transistors    C
-3 dB edge at code 0000, own row           at least 10.5 MHz     10.90 MHz                ss_1v08_m40C             transistors    C
-3 dB edge at code 1111, own row           at most 9.5 MHz       8.82 MHz                 ff_1v32_105C             transistors    C
Passband ripple, 100 kHz to 8 MHz          at most 1 dB          0.64 dB                  ss_1v08_m40C             transistors    C
Passband ripple, mismatch                  at most 1 dB          0.65 dB                  ss_1v08_m40C, sample 4   transistors    C
Passband ripple, own row                   at most 0.8 dB        0.65 dB                  ss_1v08_m40C, sample 4   transistors    C
Attenuation, 25 MHz to 200 MHz             at least 30 dB        40.6 dB                  tt_1v20_27C              transistors    C
Attenuation, mismatch                      at least 30 dB        40.4 dB                  tt_1v20_27C, sample 8    transistors    C
Attenuation, stretch goal                  at least 40 dB        40.6 dB                  tt_1v20_27C              transistors    C
Notch over the trimmed edge, own row       2.61 to 2.77          2.641 to 2.740           ss_1v08_m40C, ss         transistors    C
Notch below the stopband rebound, own row  at least 10 dB        18.6 dB                  ff_1v32_105C             transistors    C
THD, 200 mVpp output at 2 MHz              at most -40 dBc       -47.4 dBc                ff_1v32_105C             transistors    C
THD, mismatch                              at most -40 dBc       -53.0 dBc                tt_1v20_27C, sample 7    transistors    C
THD, stretch goal                          at most -46 dBc       -47.4 dBc                ff_1v32_105C             transistors    C
HD2, own row                               at most -65 dBc       -95.7 dBc                ss_1v08_m40C             transistors    C
HD2, mismatch, own row                     at most -55 dBc       -54.1 dBc (missed)       ss_1v08_m40C, sample 9   transistors    C
Output noise, 100 kHz to 10 MHz            at most 250 uVrms     200 uVrms                ss_1v08_105C             transistors    C
Total power                                at most 5 mW          4.92 mW                  tt_1v20_27C              transistors    C
Common-mode loop phase margin              at least 45 deg       49.7 deg                 ss_1v08_105C             transistors    C
Start-up leg current after start           at most 1 %           0.27 %                   ff_1v32_105C             transistors    C
Common-mode settling after the ramp        at most 10 us         2.62 us                  ss_1v08_m40C             transistors    C
Wanted 1 MHz tone gain, 40 MHz blocker on  -1 dB to 1 dB         -0.48 dB                 ss_1v08_105C             transistors    C
Blocker rejection at 40 MHz                at least 30 dB        40.6 dB                  tt_1v20_27C              transistors    C
C2 bank recovery after a 0.6 V step        at most 1 us          0.30 us                  ss_1v08_m40C             transistors    C
Bias start-up, current after the ramp      0.95 to 1.05          1.000 to 1.000           every corner             transistors    C
========================================== ===================== ======================== ======================== ============== ====

The notch lies at 2.671, 2.641, 2.740 and 2.727 times the trimmed edge at tt_1v20_27C,
ss_1v08_m40C, ss_1v08_105C and ff_1v32_105C (26.3 MHz to 27.7 MHz), 18.6 dB to 20.3 dB under
the stopband rebound, and the rebound sets the attenuation from 25 MHz at every corner (run C).

Transconductor
~~~~~~~~~~~~~~

======================================== ================ ==================== ============== ============== ====
Figure                                   Limit            Worst                Where          Source         Run
======================================== ================ ==================== ============== ============== ====
Common-mode loop phase margin, one OTA   at least 45 deg  54.5 deg             ss_1v08_105C   drawn OTA      C
Input-to-output common-mode gain         at most 0.2      0.0027               ss_1v08_105C   drawn OTA      C
Gm over output conductance at 10 MHz     at least 100     77.7 (missed)        ss_1v08_105C   drawn OTA      C
Gm drop, outputs 100 mV either side      at most 1 %      0.012 %              ss_1v08_105C   drawn OTA      C
Output conductance rise, same swing      at most 1.25     1.51 (missed)        ss_1v08_105C   drawn OTA      C
Net phase error in a gyrator, 10 MHz     -0.2 to 0.2 deg  -0.17 to 0.13 deg    ss_1v08_105C   drawn OTA      C
Common-mode current at 4 MHz, per wire   at most 0.5 uA   0.34 uA              ss_1v08_m40C   drawn OTA      C
Supply current with en low               at most 1 uA     0.74 uA              ff_1v32_105C   drawn OTA      C
Output conductance with en low           at most 1 %      0.54 %               ff_1v32_105C   drawn OTA      C
======================================== ================ ==================== ============== ============== ====

The OTA block bench of run C also reads, per OTA with its bias: Gm of 189 uS (ss_1v08_m40C) to
226 uS (ff_1v32_105C), supply current of 300 uA to 857 uA, HD3 of -51.9 dBc to -57.2 dBc at
200 mVpp and -40.0 dBc to -53.4 dBc at 400 mVpp of differential input at 2 MHz, and an output
noise factor of 12.4 to 16.2. The output capacitance per wire, mostly the sense capacitors,
is 885 fF at tt_1v20_27C, 936 fF at ss_1v08_m40C, 849 fF at ss_1v08_105C and 842 fF at
ff_1v32_105C, against a goal of about 600 fF.

Model
~~~~~

The behavioural OTA (model/lpf_ota.va) is characterised at each corner from the extracted OTA,
biased by lpf_bias, by the model benches (model and model_thd of `signoff run signoff/lpf.toml`). Its card
holds Gm with a cubic and a fifth-order term fitted to the signed HD3 at 200 mVpp and 400 mVpp
of input, the even-order common-mode current of the quad, the common-mode loop's gain, pole and
lag, Gm against input common mode, and the admittances and noise. Each bench then trims the
model ladder and runs it and the transistor ladder at the same code, and compares their -3 dB
edges (model) or their THD at 200 mVpp of output and 2 MHz (model_thd). The figures below come from the model
and model_thd benches of run C (model and transistors, extracted OTA).

============== ====== ============ ============ ================ ================ ===========
Corner         Code   Edge error   Gm           THD, model       THD, transistors THD error
============== ====== ============ ============ ================ ================ ===========
tt_1v20_27C    0110   0.37 %       209.1 uS     -52.26 dBc       -55.27 dBc       +3.01 dB
ss_1v08_m40C   0010   0.26 %       188.6 uS     -53.99 dBc       -66.11 dBc       +12.12 dB
ss_1v08_105C   0111   0.74 %       205.4 uS     -52.86 dBc       -53.38 dBc       +0.52 dB
ff_1v32_105C   1011   0.95 %       225.9 uS     -48.53 dBc       -47.15 dBc       -1.38 dB
============== ====== ============ ============ ================ ================ ===========

The model edge must lie within 4 % of the transistors' (model_edge, met). The model's THD must
lie within 1.5 dB of the transistors' (own row model_thd), which holds at ss_1v08_105C, where
the model reads 0.52 dB less linear, and at ff_1v32_105C, where it reads 1.38 dB more linear. At
tt_1v20_27C and ss_1v08_m40C the model is 3.0 dB and 12.1 dB less linear than the transistors.
There the filter's THD lies well under the OTA block bench's HD3 (-66.1 dBc against -57.2 dBc
at ss_1v08_m40C), so the OTA's own third harmonic and the one it gets through the nodes' common
mode nearly cancel, and the card, which has no term for the replica that cancels the quad's
even-order current, does not reproduce that. The characterised Gm must lie between 176.3 uS
and 227.5 uS, the spread that 1/R of the bias resistor and the 4 % tracking budget allow. With
lpf_bias's output mirrors drawn at half width (the bias-ratio fault) it falls to 133.4 uS at
ss_1v08_m40C, 147.7 uS at ss_1v08_105C, 150.3 uS at tt_1v20_27C and 159.0 uS at ff_1v32_105C
(the fault bias_ratio_model of run C, extracted OTA). The ideal ladder
(eight model OTAs of exactly 200 uS and ideal capacitors) matches the passive RLC prototype
within 4.0e-10 dB up to 50 MHz (ideal bench, model).

Limitations
-----------

These figures are not met, and each is kept open with its reason in the project's pending
list:

* Gm over output conductance of one OTA is 78 at ss_1v08_105C against its own limit of 100, and
  its output conductance rises 1.51 times with 100 mV of swing there. At 1.08 V with vcm at
  0.62 V the PMOS folding stage has little headroom, and the resistive sense network alone caps
  the figure near 94. Ripple and the wanted-tone gain hold at that corner.
* With 100 mV of swing on each input wire, the input stage's shunt devices leave saturation at
  the hot corners, by 213 mV at ss_1v08_105C and 258 mV at ff_1v32_105C (schematic, revision
  45175cd, which has the same OTA and bias cell). THD holds its limit there.
* Gm times R moves -10 % at ss_1v08_105C and +8 % at ff_1v32_m40C_bcs from its typical value,
  against a tracking budget of 4 %, mostly from drain-induced barrier lowering in the quad. The
  mid-code edge stays inside its window at every corner and at the two ends of its spread, and
  the trim corrects the rest.
* The attenuation from 25 MHz is 40.6 dB at its worst corner, short of the 42 dB that would
  leave room for the fifth-order mode's clamps. With the notch inside 2.61 to 2.77 times the
  edge, the rebound sets it, and the ideal ladder reaches only 40.8 dB there.
* The sense resistors of the drawn OTA are mirrored but not interleaved.
* The model ladder's THD at the specified point lies 3.0 dB and 12.1 dB above the transistors'
  at tt_1v20_27C and ss_1v08_m40C.
* HD2 over the ten mismatch samples at ss_1v08_m40C reaches -54.1 dBc against the own limit of
  -55 dBc.
* At the two ends of the untrimmed edge's spread the trim needs its end codes, so the own rows
  that ask code 0000 to reach 10.5 MHz and code 1111 to reach 9.5 MHz miss there (9.71 MHz at
  ss_1v08_105C_wcs, 10.22 MHz at ff_1v32_m40C_bcs, `make crossings` on revision 79e3619). The
  trimmed edge holds its window at both.
* The bank-weight slip stays inside edge_trimmed, edge_midcode and trim_range_low, so three of
  the planted fault entries are not caught by their rows. notch_place catches the same slip at
  three corners.

Trim range
----------

.. image:: sweep_codes.png
   :alt: Model edge against trim code at the four corners

The edge of the model ladder at every code (`make sweep-codes` on revision 547053b, model,
with the card of each corner; the table is in the trim-code sweep record). Code 0000 gives
10.9 MHz to 14.6 MHz and code 1111 gives 6.4 MHz to 8.9 MHz over the four corners, so 10 MHz lies
inside the range at each of them. The own rows trim_range_high and trim_range_low hold the same
ends on the transistors at every corner (ac bench), and the crossing rows hold the trimmed and
mid-code edge at ss_1v08_105C_wcs and ff_1v32_m40C_bcs, the two ends of the untrimmed edge's
spread, where the trim uses code 0000 and code 1111 (run C).

Linearity on the model
----------------------

The long records run on the model ladder at the four corners, each with the card that the model
bench characterised from the extracted OTA at that corner (`make sweeps`, cards of revision
6da0e6e, model, the model sweep record). Those cards describe an earlier OTA and bias cell,
before the even-order replica and the cascoded bias core, and the records have not been run
since, so no curve below describes the filter as it is now. In run C the model's THD at
200 mVpp and 2 MHz lies 3.0 dB above the transistors' at tt_1v20_27C, 12.1 dB above at
ss_1v08_m40C, 0.5 dB above at ss_1v08_105C and 1.4 dB below at ff_1v32_105C (model section
above). Even on current cards, therefore, curves at tt_1v20_27C and ss_1v08_m40C would read
pessimistic, and you must not take the curves there as the filter's. Only those at ss_1v08_105C
and ff_1v32_105C lie within the model_thd row's 1.5 dB in the current run. The transistor row of
the table comes from the model_thd bench of run C at the model's code; the worst transistor
corner is ff_1v32_105C.

.. image:: sweeps_thd.png
   :alt: THD against output level at 2 MHz at the four corners, model

.. image:: sweeps_im3.png
   :alt: Two-tone IM3 at 8 MHz and 9 MHz against level at the four corners, model

.. image:: sweeps_blockers.png
   :alt: In-band product of blockers at 25 MHz and 40 MHz at the four corners, model

=========================================== =============== =============== =============== ===============
Figure                                      tt_1v20_27C     ss_1v08_m40C    ss_1v08_105C    ff_1v32_105C
=========================================== =============== =============== =============== ===============
THD at 200 mVpp output, 2 MHz, model        -50.1 dBc       -52.2 dBc       -54.1 dBc       -56.8 dBc
THD, model, run C                           -52.3 dBc       -54.0 dBc       -52.9 dBc       -48.5 dBc
THD, transistors, run C                     -55.3 dBc       -66.1 dBc       -53.4 dBc       -47.1 dBc
Two-tone IM3, 100 mVpp a tone, model        -40.6 dBc       -42.7 dBc       -43.3 dBc       -40.0 dBc
Two-tone input intercept, model             -6.6 dBV        -4.7 dBV        -4.4 dBV        -7.8 dBV
Blocker input intercept, model              4.9 dBV         6.5 dBV         5.4 dBV         1.1 dBV
Transistor run time over the model's        6.3             6.9             6.5             9.6
=========================================== =============== =============== =============== ===============

Area
----

One lpf_ota is drawn, 80991 um2 by signoff's area figure (run C). The other blocks are not
drawn, and their figures are device areas with no allowance for wiring (`make area` on revision 78c6fd5, which
runs layout/area.tcl on the schematics). The drawn OTA takes 7.9 times its own device area,
because its two halves are mirrored with a spine pair for every net, so expect the undrawn
blocks to grow by a smaller factor once drawn.

================ ===== =============== ===================
Block            Count Area each (um2) Source
================ ===== =============== ===================
lpf_ota          8     80991           drawn
lpf_cbank_c1     2     7796            device area
lpf_cbank_cl     1     7514            device area
lpf_cbank_c2     2     2135            device area
lpf_bias         1     2664            device area
lpf_core own     1     4030            device area
Total                  681998          estimate
================ ===== =============== ===================

Noise density
-------------

.. image:: noise_density.png
   :alt: Differential output noise density at the four corners

The density of the differential output noise with the code the trim picks at each corner
(`make plots` on revision d1c30aa, transistors with the extracted OTA, .noise estimate).

OTA layout
----------

.. image:: lpf_ota_layout.png
   :alt: Layout of lpf_ota
