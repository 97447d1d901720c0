Design review findings
======================

The plan was reviewed before design work by reviewers with no part in it, working
concrete cases by hand. A second review of the plan added five cases later. The table
keeps each failing case, its severity, the fix (or why there is none) and the run that
covers it. Runs named ``calibrate``, ``rf_path``, ``detector``, ``comparator``,
``offset``, ``startup``, ``gain_tc`` and ``gg_ztc`` are benches of
``signoff/didztc.toml``; their figures at each corner are in the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A current trim of M1 moved the gain by -0.8 to +0.5 dB only and moved Zin, so the
       loop left half of any untrimmed error.
     - serious
     - Gain referred to half the open-circuit source voltage. Trim by steering cascode
       legs, f = (24 + code)/55, M1's bias untouched.
     - ``rf_path`` gain at codes 0, 16 and 31 (about -4.2 and +3.1 dB around code 16 at
       tt); ``calibrate`` code, gain_db, gain_pad_db, gain_untrimmed_db.
   * - R2
     - Cdc charged through Rg, so the gate bias was 46 to 70 mV short at the first
       decision.
     - serious
     - Cdc between Lg and the gate. This alone did not work: Cdc is grounded through Lg,
       the switch and the source at the bias time scale, and the gate slewed on the
       replica current. The gate is now fed by a low-Vt follower with Rg at 4 kohm
       (note on gate bias slew).
     - ``rf_path`` gate_tau_ns (own row, at most 20 ns); ``calibrate`` gate_settle_mv,
       the gate's move between the first strobe and done.
   * - R3
     - A PMOS StrongARM into a NAND latch, clocked freely, read 1 in every reset phase.
     - serious
     - NMOS StrongARM resetting high into a NAND latch, fired once a bit by strobe,
       decision read on the next edge. A latch memory effect found on the way was
       removed with symmetric output inverters (note on latch load).
     - ``comparator`` cmp_errors at +0.5 and -0.5 mV in both orders (own row);
       ``calibrate``.
   * - R4
     - Followers with their body at vss converted with k of 0.38 to 0.49, so the
       comparator's offset alone broke the offset row.
     - serious
     - Body-tied followers in isolated p-wells, large NMOS pairs. The measured k is about
       0.42, below the plan's 0.64 (note on conversion gain).
     - ``detector`` slope at -40, 27 and 85 C; ``offset`` with 12 samples at tt and at
       85 C.
   * - R5
     - A 0.4 uA tail on 2 pF settled with a 129 ns time constant.
     - serious
     - Tails of 7.5 uA on 4 pF hold capacitors, tau near 30 ns.
     - ``detector`` settle_err_db (own row, within 0.01 dB after 300 ns).
   * - R6
     - The gain TC budget left out the input loss and claimed a cancellation without a
       lever.
     - serious
     - Budget rebuilt from the gain equation. RL is mostly res_high_po.
     - ``rf_path`` RL, Rloss and gm at -40, 27 and 85 C; ``gain_tc`` at tt, ss_hot and
       ff_hot.
   * - R7
     - The match with Q = 10 coils did not close at the Gg ZTC bias, and NF reached
       6.3 dB at ss_hot.
     - serious
     - Cex 0.5 pF, M1 near 3 mA. A 200 um switch and a 3 pF Cdc brought Lg from 8.8 to
       7.9 nH (note on the second pass). NF at ss_hot still misses: 5.80 dB at code 16 in
       the RF path and 5.91 dB at the chosen code in the whole front end (listed).
     - ``calibrate`` nf_db and s11_db at every corner; ``rf_path`` at every corner;
       ``gg_ztc`` inversion level.
   * - R8
     - A slow ramp offset bench would take 4 to 18 us of transient a sample.
     - serious
     - Binary search with alterparam and reset. Both run times are measured.
     - README, run times.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Case
     - Fix or reason
     - Covered by
   * - The SAR ends up to one step below the target.
     - A full step (0.2 dB) is booked.
     - ``calibrate`` code and gain_db.
   * - At 7 dB under ICP1dB the tone compresses by 0.19 dB.
     - The design aims at -15 dBm or more.
     - ``calibrate`` icp1db_dbm (+0.9 dBm at tt).
   * - M1's current followed the supply through the replica's VDS.
     - The replica has its own cascode at the main cascode's density. M1's current still
       moves about 9% from 1.62 to 1.98 V at tt, so this stays open.
     - ``rf_path`` id_m1_ma_lo and id_m1_ma_hi.
   * - Detector tails must sink current.
     - Tails mirror nbias.
     - By construction.
   * - res_high_po heads need three legs an arm.
     - Three legs an arm. The kit's heads measure about 36 ohm an end.
     - ``calibrate`` pad_atten_db at every corner.
   * - ngspice falls back to a transient operating point.
     - The command benches stop on any ngspice error or failed measure. Idle current is
       taken from a transient.
     - ``calibrate`` power_mw.
   * - A 20 ps step gives 16 points a period to the peak detectors.
     - The detector balance at a 5 ps step has not been run yet.
     - Listed in signoff/pending (crossings).
   * - The cascode source at ss_cold sits near 0.65 to 0.75 V.
     - No change needed.
     - ``rf_path`` at ss_cold.
   * - The planted logic fault is caught only if decision changes after each strobe.
     - The logic bench is not built yet.
     - Listed in signoff/pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - S1
     - No row holds the gain window after one trim once temperature and supply move. A
       part trimmed to 10.1 dB at -40 C can drift 18.75% to 8.5 dB at 85 C while every
       row passes.
     - serious
     - Partly built. ``gain_tc`` now prints the lowest and highest gain over -40 to 85 C
       with the code frozen at its 27 C value, held to 10 and 14 dB by own rows at tt,
       ss_hot and ff_hot. A trim at each temperature and supply extreme, measured across
       both ranges, is not built yet and is listed in signoff/pending.
     - ``gain_tc`` gain_min_db and gain_max_db.
   * - S2
     - The follower's gate capacitance leaves about 6 mV of carrier ripple on each hold
       capacitor, so a StrongARM decision depends on the tone phase.
     - serious
     - An 8 kohm and 1 pF low-pass (8 ns) sits between each hold node and its output.
       The residual ripple at det_b is below 0.1 mV. Calibration at several tone phases
       is not built yet and is listed.
     - ``detector`` ripple_mv.
   * - S3
     - If each reset of the offset search draws new mismatch, the search tests a
       different circuit at every step and reports too small a sigma.
     - serious
     - Already handled: with the header's fixed seed, ngspice keeps every mismatch draw
       across alterparam and reset (we printed delvto of two devices before and after a
       reset, and they were equal). The calibrate and gain_tc benches print delvto of M1,
       both followers and both comparator inputs in each of their decks and stop if the
       decks of one sample disagree.
     - ``offset``; ``calibrate`` and ``gain_tc`` mismatch check.
   * - S4
     - Steering current lets cascode noise reach the load as gmc*f*(1-f), so NF rises at
       low codes, past 5.5 dB for a hot part that trims low.
     - serious
     - Measured, not redesigned, and still open. At ss_hot the RF path reads 5.80 dB at
       code 16, 6.52 dB at code 8 and 6.95 dB at code 4, so the noise figure row misses
       there at any code the calibration can choose. It stands in signoff/pending.
     - ``rf_path`` nf_code8_db and nf_code4_db; ``calibrate`` nf_db.
   * - S5
     - The detector conversion omits the slope factor n, so the offset referred to the
       inputs is larger than budgeted, worst when hot, where no sample ran.
     - serious
     - The measured slope factor is about 1.6 and k about 0.42. An own row runs the 12
       offset samples at 85 C as well.
     - ``offset`` rows detector_offset and detector_offset_hot; ``detector`` slope.

Review of the first landing
---------------------------

The first landing was read cell by cell and its calibration transients were read strobe by
strobe (det_a, det_b, strobe, decision and the comparator's set_b and reset_b at tt and in
mismatch samples 2 and 3). The findings below were then mended in the circuits and benches.
Figures in this table name their bench; the corner figures of the sign-off run are in the
README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - L1
     - The first two decisions carried no signal. det_a and det_b stood at 1.49 V at the
       first strobe and 1.19 V at the second, against a working level near 1.11 V, and
       det_b - det_a was +0.09 mV at the first strobe whatever the gain, so the MSB was
       decided by offset (calibrate at tt on the first-landing circuit, 2026-12-23). nbias
       reached only 0.61 V 400 ns after en.
     - serious
     - nbias is fed by three mirror units into three diodes (note on nbias slew). The rest
       level of the holds comes from a replica on a poly load, so the holds stand near
       their working level whenever vdd is up. The follower gate feeds are 20 kohm. The
       first strobe comes 29 cycles after det_en (note on the detector level at the first
       strobe).
       Benches that judge timing take nbias from the reference. Both outputs now stand
       at their working level at the first strobe, but the pair is still about 4 mV
       (about 1.4 trim steps at the preamplifier outputs) short of its settled level there:
       with code 16 held in the tt calibration deck it reads -0.67 mV at 700 ns and
       -4.78 mV at 1900 ns, because the carrier's shift of the two follower gates settles
       with a time constant near 250 ns (note on the detector level at the first strobe).
       In the sign-off run of 8e997ac (2026-12-23) it reads +0.49 mV at the first strobe
       at tt and the MSB is cleared although code 16 is under the target. The state
       machine now waits 24 cycles and gives each bit 14, so the first strobe comes 37
       cycles (740 ns) after det_en, and the tt calibration keeps the MSB and picks code
       17. The gate settling itself is still open.
     - ``calibrate`` det_a_strobeN_v, det_b_strobeN_v and det_a_drift_mv (each output's
       level at each strobe); ``decision`` bench; ``detector`` enable_err_mv.
   * - L2
     - Each strobe pulled det_a and det_b down by about 0.65 V through the gate charge of
       the W*L 600 comparator pair, and left them 0.2 to 0.6 V high after reset.
     - serious
     - A static preamplifier (gain near 6) sits between the filters and the comparator, so
       the StrongARM's gate charge never reaches the hold nodes, and the StrongARM pair is
       W*L 32 (note on strobe kickback).
     - ``decision`` strobe disturbance at the next strobe; ``calibrate`` det_a_drift_mv.
   * - L3
     - The loop settled 0.4 to 1.0 dB below balance, the pair reading about 2 mV high in
       the loop.
     - serious
     - The 2 mV was the slow, unequal recovery of the follower gates through 100 kohm feeds
       after the carrier shifted them (note on the detector level at the first strobe).
       The feeds are 20 kohm. In the sign-off run of 8e997ac (2026-12-23) cal_balance_db
       reads -0.21 to -0.58 dB at the corners and -0.31 to -0.93 dB in the five mismatch
       samples, most of it from the first strobe (L1), against -0.44 to -1.04 dB before. Detector B still loads mix about 0.4 dB more at the calibration
       amplitude than when off, which the loop trims into the gain; it is listed.
     - ``calibrate`` cal_balance_db with a stretch row at plus and minus 0.3 dB;
       ``decision`` wrong decisions at plus and minus 0.8, 0.4 and 0.2 dB.
   * - L4
     - NF missed at ss_hot (5.80 dB in the RF path at code 16), with the input loss at a
       third of F - 1 and the calibration always dumping current.
     - serious
     - M1 is 125 fingers at 4.3 mA, Cex 0.35 pF, Lg 7.5 nH, Rg 3 kohm, and the steering
       gates are decoupled by 1 pF. The drain is detuned by Ld rather than loaded. rf_path
       prints the five largest noise contributors (note on the third RF pass).
     - ``rf_path`` nf_db, nf_code8_db and the noise shares; ``calibrate`` nf_db (2.77 to
       4.30 dB at the chosen codes in the sign-off run of 2026-12-23).
   * - L5
     - A true offset sigma near 1.3 mV cannot pass twelve samples reliably.
     - serious
     - The preamplifier divides the comparator's share by its gain. The follower pair was
       kept at W*L 120, because a larger pair cut the conversion gain by 40% (note on the
       offset budget, 1.38 mV at 85 C by analysis). The aim of 1.0 mV is not reached.
     - ``offset`` at 27 and 85 C; ``make offset-48`` outside CI.
   * - L6
     - M1's replica was one finger, so M1's current moved about 8% a sigma with mismatch.
     - moderate
     - The replica is five fingers of M1 with its own cascode, fed by a fold mirror that
       multiplies ibias by five. M1's current over ibias moves about 4% a sigma.
     - ``rf_path`` with samples; ``calibrate`` power_mw over the mismatch samples.
   * - L7
     - Junction perimeters were wrong in the detector and comparator cells.
     - moderate
     - One rule in every cell, as = ad = 0.29*W and ps = pd = 2*W + 0.58*nf, checked by a
       unit test that also fails on a perimeter under the width.
     - tests/test_cells.py.
   * - L8
     - M1's current moved 9% from 1.62 to 1.98 V.
     - moderate
     - That figure was a bench artefact (the code gates and ibias did not follow the
       supply). With both fixed the current rose 12 to 17%, most of it from the
       reference's own line sensitivity. The reference core, its mirror and its output
       are now cascoded, and ibias moves 0.7 to 1.0% from 1.62 to 1.98 V; M1 still rises
       6.1 to 8.3% (rf_path at the four corners, 2026-12-23), from lna_core's fold mirror
       and replica, whose PMOS outputs keep about 0.2 V at ss_cold and 1.62 V. Still
       open and listed (note on supply tracking).
     - ``rf_path`` id_m1 at both supply ends; ``gain_tc`` gain_min_db and gain_max_db over
       1.62 to 1.98 V.
   * - L9
     - Gain TC had 9% margin at ss_hot and no term set against another.
     - moderate
     - rf_path prints the budget term by term. The input loss (Lg's Q with the metal TC)
       dominates, and the gm term is near zero as the zero-TC bias intends, so the stretch
       row stays missed (note on the third RF pass).
     - ``rf_path`` gm_swing_pct, rl_swing_pct, input_swing_pct and tc_code16_ppm;
       ``gain_tc``.
   * - L10
     - The detectors' gate-bias divider needed vdd up about 50 us before en.
     - minor
     - The divider is 0.5 Mohm, so en may rise 10 us after vdd reaches its level. The
       README states the delay.
     - ``detector`` bench; README operating conditions.
   * - L11
     - The offset bench fed nbias from a bench current and said the reference was not
       ready.
     - minor
     - The offset bench takes nbias from the reference with en high.
     - ``offset``.
   * - L12
     - A resistor's temp= instance parameter acts as an offset in ngspice 45.
     - minor
     - Not used. The noise figure is referred to 290 K by scaling the source's share.
     - ``rf_path`` and ``calibrate`` nf_db.

Review of the second landing
----------------------------

The second landing was read as at a design review and run on transistors at the ends of the
temperature and supply ranges, with the drawn blocks extracted and the reference as a
schematic. Figures in the fix column come from ``signoff sim`` runs of 2026-12-24 unless a
note names another run; the sign-off run's figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - P1
     - One trim at power-up did not hold the gain. Trimmed at -40 C and 1.98 V and read at
       85 C and 1.62 V, the front end fell to 9.52 dB at ff_hot and 9.96 dB at tt, and
       trimmed at 85 C and 1.62 V it reached 14.04 dB at ss_hot (``retrim``, first runs).
     - serious
     - The three causes below were mended. The ``retrim`` bench calibrates the whole loop at
       both ends and reads the frozen code over both ranges, and compares the model's window
       after the same trims. In the work-tree sign-off run of d215909 the window is 10.66 to
       12.75 dB at tt, 10.68 to 13.18 dB at ss_hot and 10.42 to 12.05 dB at ff_hot, with the
       model within 0.31 dB (note on one trim over the ranges).
     - ``retrim`` rows retrim_low, retrim_high and retrim_model at tt, ss_hot and ff_hot;
       ``make retrim-ends`` for all four ends and 27 C; ``model`` gain_retrim rows.
   * - P2
     - The TC budget took the real part of Ls's current over the gate-source voltage as gm
       (38.0 to 61.1 mS) and left a rest of -2478 ppm/C, so it could not show which passive
       term to cancel.
     - serious
     - rf_path takes gm from M1's operating point (52.7 to 54.3 mS at tt) and every other term
       from its own law through the gain equation. On the schematics the terms add to the
       slope within -75 ppm/C at tt. On the extracted detectors the detector copy's term reads
       +510 ppm/C and the rest -553 ppm/C, which is open and listed. The lever taken is an
       n+ diffusion load on a drain tuned by Ld (note on the gain temperature law).
     - ``rf_path`` tc_*_ppm, gm_op_ms and gm_ls_ms; ``gain_tc``.
   * - P3
     - With en low the front end drew 37.8 uA at ff_hot.
     - serious
     - ibias is clamped and pcas parked at vdd in the reference, lna_core pulls gbias and
       M1's gate to vss, the detectors' divider is cut at both ends with a 10 Mohm keeper
       holding gbias, and the driver rails' string has a header (notes on off current and on
       the detectors' current with the front end off).
     - ``off_current`` row at every corner.
   * - P4
     - A -10 dBm signal at the antenna during calibration moved the trim by up to four codes.
     - serious
     - The off series gates were the leak: the select buffer held them through a few hundred
       ohm, so drain and source coupled through the gate. Every switch gate is now fed through
       21 kohm, a 40 um gate shunt holds the off series gate at vss, and the shunts are 560 um.
       ant to rf in calibration mode reads 61.9 to 63.8 dB between 50 ohm ports at the switch's
       three corners and 64.0 dB as loaded at tt. A state machine that votes or repeats cannot
       remove a 1 MHz beat within 2 us, so the logic only waits three cycles longer before the
       MSB, where the detector pair was still recovering from the arms' change-over and read
       2.3 mV high. With -10 dBm at the antenna 1 and 5 MHz from the tone the code stays 17,
       0.00 dB from the clean run (notes on the antenna switch's isolation and on calibration
       with a signal at the antenna).
     - ``interferer`` row cal_interferer_db at tt; ``switch`` iso_ant_db and iso_cal_db at its
       corners; ``make interferer-levels``. Other corners not run on the present switch (listed,
       cal_interferer_corners).
   * - P5
     - Off steering legs held their gates at 0 V under a drain that swings above vdd, and the
       series switch's gate sat at vdd over a channel that swings below 0 V.
     - serious
     - The trim drivers' output inverters take their low rail from park, just under the
       cascode node, the select drivers run from a rail 0.1 to 0.15 V under vdd, and
       lna_core takes its inverted enable from the assembly, so it holds no device between
       the rails. The worst of Vgs, Vgd and Vds at -10 dBm is 1.895 V at ff_hot, and the
       largest input that keeps every device within 1.98 V is -3 dBm there (work-tree
       sign-off run of d215909). Gate-bulk and junction voltages are printed and not judged:
       the drains sit at vdd, so drain-bulk reaches 2.52 V at -10 dBm, which is a junction,
       not an oxide. This is listed (note on device stress).
     - ``stress`` row device_stress at ff_hot.
   * - P6
     - No ESD diodes or pad capacitance at ant and cal.
     - serious
     - cal carries the kit's n+ and p+ diodes (10 by 4 um) in cal_pad, ant a p+ diode to vdd
       in antenna_switch, and toward vss the 92 um2 n+ drain of the 560 um shunt, because a
       separate n+ diode stalled the calibrate transient at ss_cold (listed, esd_ant_vss_diode).
       Every RF bench has 150 fF of bond pad at ant and cal, pad_out carries a copy of the pad
       and diode load so that both arms load rf alike, and Lg is re-centred to 6.2 nH. NF, S11
       and the gain rows hold at every corner; the gain TC stretch is now missed at tt as well
       (note on the ESD diodes, bond pads and input match). No discharge was simulated; the rail
       clamp is the chip's.
     - ``switch`` and ``pad`` LVS and DRC with the diodes; bond pads in every RF bench.
   * - P7
     - The design hung on 0.4 nH of source inductance to an ideal ground.
     - serious
     - Ls in tb/rf_loads.spice is the whole source return with about four ground bonds in
       parallel. rf_path prints the change of gain and NF for 0.1 and 0.2 nH either way and the
       code that gives 12 dB for each. 0.2 nH more needs code 24.6 at ss_hot and 0.2 nH less
       code 11.8 at tt, and NF with 0.2 nH more is 5.32 dB at ss_hot (``signoff sim`` of the
       merged tree, 2026-12-24; note on the source return inductance). The datasheet states
       the range allowed.
     - ``rf_path`` rows ls_trim_plus, ls_trim_minus and ls_noise_plus at every corner.
   * - P8
     - The startup bench loaded ibias with a small diode and left nbias unloaded, and its
       settling figure read 0 by construction.
     - minor
     - ibias feeds a copy of lna_core's mirror input devices and nbias the detectors, with
       det_en following en; the settling figure is read from the real 95% crossing of a 100 ns
       ramp and reads 0.03 to 0.07 us. ``make ramp-cal`` calibrates at ss_cold after a 100 us
       ramp and 300 us with en low, and picks the same code as from a steady supply (note on
       the start-up bench's loads).
     - ``startup``; ``off_current``; ``make ramp-cal``.
   * - P9
     - In antenna mode ant and rf have no DC path but the off calibration switch's leakage.
     - minor
     - 11 kohm from ant to vss holds ant, and rf through the arm, at vss; its noise is about
       0.02 dB of NF.
     - ``rf_path`` nf_db.
   * - P10
     - The calibration takes 97 cycles (1.94 us) at exactly 50 MHz, so a clock 3% slow fails
       the 2 us row.
     - minor
     - det_en and sel_cal rise on the release edge; done comes at most 99 cycles and its
       flop's delay after en, 1.9809 us at en's worst phase (calibration_clock_margin; note on
       the calibration time at the worst phase of en).
     - ``calibrate`` cal_time_us; ``sar_bench``.
   * - P11
     - The offset bench strobed once, 290 ns after det_en, with cal from 50 ohm without the
       pad and mix from 80 ohm, while the loop's first strobe comes at 740 ns.
     - minor
     - The offset bench runs the search in one transient at the loop's cadence, its first
       strobe now 800 ns after det_en, with cal from 50 ohm through the pad and the switch and
       mix from the decision bench's drain stand-in (note on the offset bench's timing).
     - ``offset`` rows detector_offset and detector_offset_hot, both now missed on this bench
       (1.76 and 2.00 mV in the .ci/run of d34f2c3) and listed.
   * - P12
     - The datasheet's first paragraph claimed that the gain holds within 10 to 14 dB after
       one trim, which P1 showed broken.
     - minor
     - The paragraph now states only what is measured, and the one-trim window comes from
       ``retrim`` with its run.
     - Datasheet.
