Design review
=============

Each finding against the plan stands here with the case that fails, its severity, what we did about it, and the test or run that covers it. Where the part is not built yet, the row names the pending row that holds it open. Findings DR1 to DR10 come from the review of the architecture of 2026-12-24. SR1 and SR2 come from a second reading of the plan and the specification, in which nothing was simulated, and each was then run here at the shortest bench that shows it. F1 to F7 come from a feasibility study of the loop on the schematic with ideal capacitors and the kit's transistors, F8 and F9 from a feasibility study of the power-up hold, R1 to R4 from a third reading of the revised plan with hand calculations only, H1 to H3 from the simulation of the hold built here, L1 from drawing the amplifiers, T1 to T6 from the sign-off of the extracted top cell, and G1, G3, G4, G7 and G14 from trials after that sign-off: the sizer and the layout generator on specifications other than the always-on one (G1, G3), mismatch samples of the loop bench on the schematic (G4) and on the extracted top cell (G14), and changes planted in the schematic by a random draw (G7). The figures of G7 are those of the trial's runs, which were not run again in this repository. The figures of F1 to F9 are those studies' figures, and none of them was run again in this repository.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - finding
     - severity
     - failing case
     - fix, or the reason for none
     - covered by
   * - DR1
     - high
     - At VIN 3.6 V and 10 uA the pass gate must sit at 2.90 to 3.24 V, and at VIN 1.8 V, mos_ff and 125 degC at 1.44 V. A PMOS-input stage that drives PG directly stops near its tail voltage (1.19 to 1.47 V), and VOUT runs away.
     - Both amplifiers drive PG from mirrored output branches, so PG spans 0.2 V to VIN - 0.2 V. The pass device is sized for PG no lower than 0.2 V, and the sizer refuses a design whose PG range leaves its sinks or sources out of saturation.
     - The load bench prints PG at 10 uA and 2 mA, the dc bench VOUT there. On the schematic PG reached 2866 mV (mos_ss, -40 degC, 3.6 V, 10 uA), 3201 mV (mos_ff, 125 degC, 3.6 V, 10 uA) and 355 mV (mos_ss, 125 degC, 1.8 V, 2 mA) with VOUT within 0.6 mV of 1.2 V (``signoff sim signoff/aon.toml dc --schematic``). ``test_pass_gate_reaches_its_level`` runs the four corner cases on every test run. On the netlist extracted from the top cell the dc bench gave VOUT 1199.5 to 1199.8 mV at 1 mA at every corner and IBIAS end (``signoff run``).
   * - DR2
     - high
     - At no load the pass device carries only the divider current (0.69 uA at res_wcs and -40 degC). Macro-models give 14.5 to 29 degrees of phase margin there, and that is exactly where the quiescent current is measured.
     - Compensation planned at the divider's worst-corner current, a bleed from the IBIAS mirror rather than a resistor, and adaptive bias of the fast path as the alternative. The locked stretch row ``phase_margin_no_load``.
     - The sizer's loop model predicts the margin with no load at every condition and chooses the bleed (20 x IBIAS from the IBIAS mirror) and Cc to hold it. The loop bench measured 49.8 deg at worst on the schematic (mos_fs, -40 degC, 3.6 V, 250 nA, 100 pF), 53.9 deg predicted. ``test_output_pole_with_no_load_by_hand`` holds the predicted output pole against gmp/Cout from the table. The extracted top cell gave 49.5 deg at worst (mos_fs, -40 degC, 3.6 V, 250 nA, 100 pF; ``signoff run``).
   * - DR3
     - high
     - Sizing from a coarser table in CI than on the designer's machine moves an interpolated width by 2.7 % (25 mV grid) to 10.2 % (50 mV), so the committed views differ from the rebuilt ones.
     - One grid for CI and designers. ``emit`` writes to ``build/``, ``make designs`` copies into ``designs/``, and ``[[rebuilt]]`` compares the two.
     - ``test_sizing_repeats_byte_for_byte`` and the ``rebuilt`` check of every sign-off run. The tables have one grid, the defaults of ``suwldosizer.gmid.sweep.Grid``, which ``make tables`` builds in CI and on the designer's machine alike (the page "gm/ID tables"). ``test_same_command_twice_gives_equal_arrays`` holds two sweeps equal, and ``test_twenty_millivolt_grid_against_five`` holds the grid's VGS step within 1 % of a 5 mV sweep.
   * - DR4
     - high
     - A break at the pass gate keeps Cc inside the loop, so the crossing moves to about 300 kHz at 10 uA and 60 to 117 MHz at 2 mA into 10 pF. A prediction at FB misses by 3.5 to 1000 times, and a 10 MHz sweep finds no crossing.
     - The sizer predicts the return ratio at the pass gate for the phase-margin row and the FB-broken loop for the report. The loop bench breaks at both points and sweeps 1 Hz to 10 GHz.
     - The loop bench breaks at RBRK and sweeps 1 Hz to 10 GHz (``benches/loop.py``), and ``loopfb`` breaks at FB for the report. ``test_ideal_loop_margin`` holds the probe within 1 degree of a nodal solve of an ideal Miller loop of 60 degrees. At FB the schematic gave 100.1 dB and 64.8 kHz against the sizer's 86.1 dB and 50.3 kHz (``suwldosizer:compare:regulator``). On the netlist extracted from the top cell, 2 mA and 10 pF included, the margin was 62.7 deg at worst (``signoff run``).
   * - DR5
     - high
     - No row bounded VOUT itself. With the divider tap shorted to VOUT, VOUT regulates to 0.6 V and every difference row still passes.
     - The locked row ``vout`` (1170 to 1230 mV at 1 mA). The tap-short fault gets two entries, one for LVS and one for ``spec:vout``.
     - The LVS entry stands: fault ``divider_tap_short`` in ``signoff/aon.toml``, caught by ``lvs:fb_divider``. A second entry of the same patch, ``divider_tap_short_vout``, runs the dc bench on the top cell extracted with the short and fails ``spec:vout`` at every run, VOUT 599.8 to 600.0 mV (``signoff run``).
   * - DR6
     - high
     - Magic lists each finger's right-hand diffusion as drain, so a probe that moves only devices with source on VIN and drain on VOUT breaks half of the pass array, and reads 0 dB and 131.5 degrees at 10 uA.
     - Pass devices are matched by model and the unordered pair of VIN and VOUT pieces, and the bench fails unless the moved width adds up to the pass width within 1 % and the broken loop's DC output equals the closed loop's within 1 mV.
     - ``probe.check_pg_side`` matches pass devices by model and the unordered pair of VIN and VOUT pieces, and the bench fails unless their widths add up to design.json's within 1 % and the broken loop's VOUT equals the closed loop's within 1 mV. ``test_extracted_form_is_found`` runs it on ``tests/cases/loop_extracted.spice`` (swapped fingers, NET__* pieces), and ``test_broken_copies_fail_with_the_part_named`` on copies with a finger left behind, Cc on the PGA side and no RBRK. The extracted pass array of the sign-off run was probed with an RC ladder on PG ("Budget of the sign-off runs").
   * - DR7
     - high
     - A body-bias generator set to 0.4 V reaches 0.54 to 0.8 V over corners and VIN, and at 125 degC the pass leakage at 0.4 V (2.4 to 2.7 uA) exceeds the divider current, so no gate voltage holds VOUT at no load.
     - A generator that does not depend on VIN, a refusal in ``size`` on the predicted worst-corner bias, pass leakage below half the divider current at res_wcs, and a body bench that prints the forward bias and well current at every corner.
     - Not built yet (``suwldosizer:variant:body``, ``suwldosizer:bench:body``). The pass cell already brings its well out as port B for this variant.
   * - DR8
     - medium
     - With the accurate path's current split like the fast path's, a crossing a decade below the unity-gain frequency needs Cp of 50 to 218 pF, which no area budget counted.
     - The sizer meets the crossing with a small gm_pre x gm2, using source degeneration on gm2, and Cp is counted in the area.
     - The accurate path's current is not split like the fast path's: gm2 carries about IBIAS / 50 behind long preamplifier loads, and the crossing is placed by the trade of F4 with Cp = 0.57 pF, counted in the area. ``test_loop_at_fb_against_ngspice`` holds the sizer's loop at FB, for each path and the whole, against ngspice (a factor of 2 fails, misses past 20 % stand in ``signoff/pending``).
   * - DR9
     - medium
     - Quadrupling a 1 uA tail of the accurate path adds 3 uA and the quiescent current still passes, so the planted tail fault is not caught.
     - Every current of the accurate path is mirrored from its tail leg. The design is never made larger to catch the fault, and a fault that still passes stays listed as a miss.
     - Every current of the accurate path mirrors its tail leg MN1, and the planted fault ``tail_quadrupled`` widens that leg four times. Its ``spec:iq`` entry is expected to pass and stands as a miss in ``signoff/pending`` with the figure reached; the design was not made larger to catch it.
   * - DR10
     - medium
     - The plan quoted 120 minutes for CI and 30 % agreement for the whole design, against 60 minutes and 20 % for each block.
     - The plan says 60 minutes and 20 % for each block, with every miss printed in ``signoff/pending``.
     - The duration of every ``.ci/run``. The per-block comparisons are not run yet (``suwldosizer:compare:*``).
   * - SR1
     - high
     - VIN rises before IBIAS and VREF arrive. Nothing drives PG, the pass device lifts VOUT, and VOUT lifts PG through Cc until the pass device is almost off. A run of ``tests/cases/powerup_unbiased.sp`` (the committed power-stage views, PG driven only through Cc, VIN 0 to 3.6 V in 100 us, 100 pF load) showed VOUT at 2.92 V (mos_ss, -40 degC) to 3.27 V (mos_ff, 125 degC). The case holds for the plan.
     - The bias cell holds a power-up hold that works from VIN alone: SI senses IBIAS and VREF against a leaker, a headroom gate waits for VIN, and while either is missing MPU holds PGA at VIN and the soft start of VREF stays empty (the regulator's page, "Power-up hold").
     - The ``powerup`` bench (``benches/powerup.sp``, run by the command bench ``benches/powerup.py``), 19 transients a run at every corner and ``at`` combination of ``powerup_peak``: 1220.9 to 1250.7 mV on the schematic, worst at mos_ss, 125 degC, 1.8 V, 250 nA with IBIAS lost for 100 us (``signoff sim signoff/aon.toml powerup --schematic``), and 1220.7 to 1250.5 mV once the amplifiers' fingers were split for the layout (``signoff run``). The same run on a copy whose netlist writer leaves the hold out (``tests/cases/hold_removed.patch``) gave 1520.7 to 3261.1 mV. ``tests/test_powerup.py`` holds the post script against typed runs. On the netlist extracted from the top cell the row is met, 1219.6 to 1247.8 mV (``signoff run``).
   * - SR2
     - high
     - The pin table allows IBIAS from 100 to 250 nA, and the bleed, bias mirrors and amplifiers (5 to 6 uA of the budget) scale with it. Met at 100 nA, the quiescent current is 13.5 to 16 uA at 250 nA. Met at 250 nA, the unity-gain frequency falls to 40 to 60 kHz at 100 nA and the PSRR at 1 kHz to 32 to 36 dB. The benches use one IBIAS, so one convenient value passes every row.
     - Every row runs at IBIAS 100 nA and 250 nA, and every branch is a copy of IBIAS whose ratio the sizer holds over that range; the sizer prints the window of IBIAS in which its predictions hold every row.
     - Every branch, the bleed too, is a multiple of IBIAS, and every bench feeds the pin from ``{ibias}`` at 100 and 250 nA as the lock asks. The sizer prints the IBIAS window in which its predictions hold every row (83 to 316 nA: PSRR at mos_ss, 125 degC sets the low end, the quiescent current at 125 degC the high end); ``test_quiescent_current_and_window_by_hand`` holds it against the mirror ratios. The rows at both ends on the schematic: ``signoff sim`` of dc, line, load, loop, psrr, mc and powerup. The step bench's stretch rows name no IBIAS, and it runs at 100 nA.
   * - F1
     - high
     - The pass-gate break of DR4 moved only the pass gates and left Cc on the amplifiers' side. The loop through the amplifier, Cc, VOUT and FB stays closed, the return ratio has a right-half-plane pole, and its phase runs through +180 degrees, so no margin read from it holds.
     - The probe sits between the amplifiers' output branches and everything else on PG (pass gates and Cc). In the study the crossing then lay at 23 to 99 kHz at every load, with no crossing near 100 MHz at 2 mA into 10 pF.
     - The break sits at RBRK between PGA and PG, and the bench refuses a netlist whose Cc has no plate on the PG side. ``test_cc_on_the_wrong_side_gives_another_margin`` moves Cc of the ideal loop to the PGA side, where the probe reads another margin. A netlist with no Cc at all is measured, because no loop through Cc can then stay closed, so the planted removal of Cc fails ``spec:phase_margin`` by its margin (``test_no_cc_at_all_is_measured``).
   * - F2
     - high
     - Without a bleed the no-load margin into 100 pF was 8 to 36 degrees, worst at 250 nA and -40 degC.
     - A bleed of 16 x IBIAS from VOUT, mirrored from IBIAS, gave 47.5 degrees or more at every corner for 4 uA of quiescent current at 250 nA. Adaptive bias of the fast path stays the alternative.
     - The bleed is mirrored from IBIAS and chosen by the compensation among 16, 20 and 24 x IBIAS; 20 x IBIAS held the no-load margin at 49.8 deg on the schematic with the quiescent current at 8.24 uA at worst. ``pm_no_load`` of every ``signoff run``.
   * - F3
     - high
     - With long-channel preamplifier loads the phase came within 8 to 14 degrees of -180 at 1 to 5 kHz while the loop gain was near 40 dB. The loop is conditionally stable, and no row of the specification sees it.
     - Short preamplifier loads (L = 1 um) keep the phase 20 degrees or more from -180 at a cost of 1 to 2 mV of systematic output error. The loop bench is to print ``phase_dip``, and a goal of ``signoff/aon.toml`` is to hold it at 20 degrees or more.
     - The loop bench prints ``phase_dip``, recorded by a stretch row of ``signoff/aon.toml`` and held at 20 degrees or more by its goal. The schematic gives 21.6 degrees at worst (mos_ss, -40 degC, 1.8 V, 100 nA, 100 pF) with K = A1 gm2 / gm1 kept small; the netlist extracted from the top cell gave 19.93 degrees there with the capacitors at their first spots, a miss, and 20.56 degrees once the top cell placed them from their sizes (G1), which meets the goal (``signoff run`` in ``.ci/run``). ``test_phase_dip_of_a_typed_curve`` holds the measurement against a typed phase curve.
   * - F4
     - medium
     - DR8's crossing at a tenth of the unity-gain frequency gained 8 to 10 degrees of margin but dropped the PSRR at 1 kHz to 36.8 dB at 100 nA and 125 degC, because the accurate path supplies the loop gain there.
     - The sizer places the crossing by the trade between margin and PSRR (about a quarter of the unity-gain frequency with Cc = Cp = 5 pF in the study), not by a fixed ratio.
     - The sizer tries crossings of the paths at 1/2 to 1/8 of the unity-gain frequency, keeps those whose margins hold with the least Cc, and takes the one with the best PSRR; it chose 1/8. On the schematic the PSRR at 1 kHz was 45.1 dB at worst (42.6 dB predicted) with 63.0 deg of margin. ``test_load_capacitance_beyond_compensation_is_refused`` shows the refusal that names the limiting pole.
   * - F5
     - medium
     - A 1 mA load released into 100 pF lifted VOUT by 385 to 533 mV, beyond the rating of a 1.2 V domain, and the undershoot of the 10 uA to 1 mA step was 398 to 569 mV. No boost that was tried met 200 mV at every corner without losing the PSRR row.
     - The locked stretch row ``overshoot`` (at most 120 mV) stands beside ``undershoot``. A class-AB output that leaves the PSRR alone is still to be found.
     - Not built yet (``suwldosizer:bench:step``, ``suwldosizer:stretch:overshoot``, ``suwldosizer:stretch:undershoot``).
   * - F6
     - high
     - With IBIAS and VREF present, VIN ramped from 0 to 3.6 V in 20 us at no load into 100 pF lifted VOUT to 1.88 to 2.81 V, because the pass device conducts before the class-A outputs pull PG up. The hold of SR1 alone does not cover it.
     - PG follows VIN while VIN rises: MPU holds it at VIN until the headroom gate releases, and after release the edge tracker gives PGA the charging current of CT = Cc / 2 from VIN, mirrored twice.
     - ``powerup`` ramps VIN in 10 us and 1 ms in all six orders with the bias present and absent; the orders with IBIAS first peaked at 1247.0 mV at worst (IBIAS, VREF, VIN, 30 us, mos_ff, 125 degC, 3.6 V, 100 nA). ``test_edge_tracker_gives_about_cc`` holds the tracker's mirror against Cc.
   * - F7
     - medium
     - A transient-boost variant had a second DC solution at 350 nA, mos_ss and -40 degC: VOUT 1.105 V with the boost node stuck, where a slow load ramp gave 1.198 V.
     - Every boost and hold node gets a defined DC path, and the dc bench holds its operating point against a slow load and VIN ramp, failing on a difference above 1 mV. Every net of the bias cell with the hold reaches a drain, a source or a resistor.
     - Every node of the bias and amplifiers has a DC path through a diode or a mirror. The dc bench reaches VOUT at 1 mA again by a DC sweep of the load from 10 uA and of VIN from 1.8 V, and its post script ``benches/oppoint.py`` fails the run past 1 mV; every dc run of the schematic agreed to the 10 uV the deck prints. ``tests/test_oppoint.py`` holds the check with points 0.9 and 1.1 mV apart in both orders and a missing ramp. The benches start their operating point at VOUT = 1.2 V with a nodeset, which the ramps do not use beyond their first point.
   * - F8
     - high
     - A hold that watches only IBIAS let a 1 ms VIN ramp with the bias present lift VOUT to 1.42 V, because the accurate path needs 30 to 100 us to leave saturation once VIN passes the target. With VIN first on a 1 ms ramp at mos_ff and 125 degC the latch never set (VOUT 3.02 V).
     - In the study the latch also waits for a headroom gate, a leaker sets it on slow ramps, and VREF reaches the amplifiers through a soft start of about 100 us that is discharged while the latch is set; the study's worst peak was 1.201 V in 540 cases, with 0.75 nA drawn after release. Here the headroom gate keeps the hold set until VIN exceeds VREF by a PMOS threshold at IBIAS / 104 (1.04 to 1.41 V on paper; the sizer refuses one within 0.1 V of the least VIN), the leaker and CSI set SI on slow and fast ramps, and the soft start of VREFS is emptied while held.
     - ``powerup`` with 1 ms ramps in all six orders, at every corner and IBIAS end; ``test_hold_releases_where_the_sizer_says`` sweeps VIN at mos_tt, 27 degC and finds the release between the predicted ends, and ``test_release_too_close_to_the_least_vin_is_refused`` holds the refusal.
   * - F9
     - high
     - A soft start of 10 Mohm and 10 pF let VIN couple into the filtered VREF through the input pairs, and the PSRR at 1 kHz fell by 4.7 dB. The study's latch also did not set again when IBIAS was lost after release.
     - The soft start is RSS (5.0 Mohm of rhigh) and CSS (2.5 pF), and the bypass MNB closes over RSS once VG has ramped on IBIAS / 10 into 1 pF, so that VREFS sees a few kilohms in normal operation. Against the same regulator without the hold, the PSRR at 1 kHz moved by 0.39 dB and the phase margin by 0.60 deg at most, at mos_tt 27 degC and mos_ff 125 degC. The hold sets again when SI rises or G falls: on a VIN brown-out below the headroom gate's threshold once MNG has pulled G down (a 50 us dip to 1.0 V at IBIAS 100 nA does not set it on the extracted top cell, and VOUT then passes 1.32 V when VIN returns), and when IBIAS is lost, but the latter only as fast as the leaker's leakage (below).
     - ``powerup`` removes IBIAS for 100 us in its short form; ``test_soft_start_time_constant_by_hand`` and ``test_bypass_ramp_by_hand`` hold the sizer's figures; the long form (``python3 benches/powerup.py --long build/aon``) adds the VIN dip to 1.0 V on the schematic netlists; no bench runs a dip on the extracted top cell. The loss of IBIAS stands as the miss ``suwldosizer:hold:ibias_loss``.
   * - R1
     - high
     - The plan gave sign-off 20 minutes, while the lock implies about 14000 core-seconds of benches on the extracted top cell, nearly two hours on 2 cores.
     - CI uses every core and signoff spreads its runs over them. The FB probe runs for the report at mos_tt only. The page "Budget of the sign-off runs" keeps the runs and measured times of each bench, measured again on the first extracted top cell. Runs are made cheaper, never dropped.
     - The page "Budget of the sign-off runs" holds the runs and the measured time of one run of each bench on the schematic and with an extracted pass array and PG. The FB probe is the separate bench ``loopfb``, which no row runs. The duration of every ``.ci/run``.
   * - R2
     - high
     - The amplifiers pull PG up at 2.25 x IBIAS into Cc, about 45 mV/us at 100 nA. A pull-up that fires only on a 10 us ramp passes a bench of 10 us and 1 ms ramps while a 40 us ramp to 3.6 V peaks near 2.35 V. A pull-up that fires on a fast VIN step in normal operation turns the pass device off and empties 110 pF at 9 mV/ns under 1 mA.
     - The lock runs ``powerup_peak`` at both IBIAS ends, the bench adds 30 us and 100 us ramps with IBIAS present first, and the pull-up gives PG about Cc x dVIN/dt at every slope. The locked stretch row ``line_transient`` records VOUT while VIN steps with 10 us edges at 1 mA.
     - ``powerup`` runs 30 us and 100 us ramps with IBIAS first at both IBIAS ends. The ``step`` bench prints ``line_dev`` for the stretch row ``line_transient``, which is missed on the schematic (``suwldosizer:stretch:line_transient``, figures there); the tracker covers only the rising edge and the loop's own speed sets the rest.
   * - R3
     - high
     - After RC extraction PG is pieces joined by parasitic resistors. A probe that moves every other terminal on PG also moves those resistors, the pass gates and Cc float, and the phase-margin row fails on every extracted run.
     - The break is drawn into the design. The amplifiers, the hold and the pull-up meet on net PGA, which joins PG through one rsil resistor RBRK below 100 ohm that schematic, layout and extraction all keep. The bench swaps RBRK for the probe and checks the pass width and Cc on the PG side.
     - RBRK (rsil, 1 x 4 um, 37 ohm) joins PGA to PG in ``ldo_aon``, and the amplifiers drive PGA. The bench swaps RBRK for the probe and checks the pass width and Cc on the PG side, including pieces of ports inside an extracted cell. ``test_extracted_form_is_found`` and ``test_schematic_hierarchy_is_flattened`` run the search on both forms. RBRK is drawn across the buses of PGA and PG in the top cell, and ``test_loop_bench_finds_every_pass_finger_in_the_extracted_top`` reads signoff's extraction as the bench does: RBRK, all 22 fingers on the PG side with the array's width within 1 %, and Cc.
   * - H1
     - medium
     - The hold's IBIAS sense compares a copy of IBIAS with the leakage of a wide PMOS held off, so once IBIAS is gone it sets only when the decaying copy falls below that leakage. In the short form's 100 us loss it set only at mos_ff and 125 degC (77 to 100 us after the loss); with IBIAS gone for good it set at 0.18 to 0.32 ms at 125 degC and not within 20 ms at 27 and -40 degC, while VOUT stayed between 1187 and 1239 mV. A leaker of a defined nanoampere from VIN alone needs a channel millimetres long, and a copy of IBIAS cannot stand in for itself.
     - None yet: the mirrors decay as 1 / t after the loss and the regulator holds VOUT meanwhile, so the rating held in every run, but the hold does not set as the issue asks. A faster sense (a race of the PB node's decay against the IBIAS node's) is the next attempt.
     - ``test_hold_sets_again_when_ibias_is_lost`` (expected to fail, mos_tt, 27 degC, 1 ms) and the pending row ``suwldosizer:hold:ibias_loss``.
   * - H2
     - medium
     - At -40 degC the hold's nodes VG, Y and SI rest on femtoamperes. ngspice's operating point at 1 mA then failed at mos_tt, mos_ff and mos_fs, fell back on a pseudo-transient, and ended with the hold set and VOUT at -1.44 V under the ideal load.
     - A shunt of 1 Tohm from every node to ground (``[spice] options = "rshunt=1e12"`` in ``signoff/aon.toml``, 3.6 pA a node at most); the operating point then converged at all 60 combinations probed (five corners, both temperatures and VIN ends, no load, 1 mA and 2 mA). The tests add the same line from the configuration.
     - Every bench of ``signoff run``; the dc bench's ramps (F7) hold its operating point.
   * - H3
     - medium
     - The first hold had a pull-up 2 um wide and a tracker of seven 1 um units on PGA. Their drains added to PG's capacitance and the tracker's leakage reached PGA, and against the regulator without the hold the margin at mos_ff and 125 degC moved by 1.2 deg and the PSRR by 1.5 dB.
     - The pull-up is 0.5 um wide and the tracker two units of 0.3 um with CT = Cc / 2 (1.75 pF instead of 0.5 pF); the moves fell to 0.60 deg and 0.39 dB.
     - A comparison of the loop and psrr benches with and without the hold at mos_tt 27 degC and mos_ff 125 degC, both VIN and IBIAS ends and both load capacitors, recorded in the issue's closing note; ``test_edge_tracker_gives_about_cc``.
   * - L1
     - low
     - Drawing the pairs, the loads and the mirrors of both amplifiers in two interleaved fingers halves each finger's width, and the kit's model gives narrower fingers less gain: at FB the accurate path's gain fell from 98.2 to 92.5 dB, the fast path's from 73.5 to 71.8 dB and the regulator's from 98.7 to 96.8 dB (mos_tt, 27 degC, 1.8 V, 158.1 nA). The sizer's table of 5 um wide devices does not see it.
     - The split stays, because the input pairs must be common-centroid; every binding row still holds on the schematic with it (``signoff run``: margin 63.1 deg, PSRR 45.3 dB at worst). The fast path's and the regulator's gains at FB stand as misses of the sizer's prediction.
     - ``test_loop_at_fb_against_ngspice``, ``test_input_pair_shares_its_centre``, and the rows ``suwldosizer:compare:fast_path`` and ``suwldosizer:compare:regulator``.
   * - R4
     - medium
     - With every accurate-path current mirrored from its tail, quadrupling the tail adds 0.94 uA at 250 nA, so the quiescent current reaches about 8.2 uA (8.7 uA at res_bcs and 125 degC) and the planted fault cannot fail ``spec:iq``. The same patch moves the crossing from a quarter of the unity-gain frequency to about four times it.
     - The ``spec:iq`` entry stays and is listed as a miss, and the design is not made larger. A second entry of the same patch must fail ``spec:phase_margin``. It did (29.7 deg) until G4's repair; since then K is a ratio of fingers and currents that the patch leaves, MNL limits gm2 to its own capacity, and the least loaded margin with the patch was 71.8 deg, so that entry is a listed miss too and the design is not made weaker to catch it. The leg then asks gm2 for twice what MNL carries, the accurate path no longer balances PGA, and VOUT falls to 1055 to 1079 mV (``signoff sim signoff/aon.toml dc --schematic`` at three corners, on a copy of the netlists with the leg four times as wide), so a third entry holds the patch to ``spec:vout``.
     - Three ``[[fault]]`` entries of one patch, ``tail_quadrupled_iq`` (``spec:iq``) and ``tail_quadrupled_pm`` (``spec:phase_margin``), both in ``signoff/pending``, and ``tail_quadrupled_vout`` (``spec:vout``).
   * - T1
     - medium
     - On the extracted top cell an operating point solved from scratch took gmin stepping, 1.3 s each, and a loop run 22 to 48 s. On faulted copies it found other states: with Cc left out the broken loop at 2 mA sat at VOUT -0.67 V, and with the accurate path's tail quadrupled the operating point at 1 and 2 mA sat latched at VOUT -0.99 V under the ideal 1 mA sink (mos_tt, -40 degC). 6 and 14 of the two faults' 80 loop runs gave no value in the first trial.
     - The loop bench sweeps the closed loop from no load to 2 mA by continuation and starts each load's broken-loop deck at the sweep's node voltages as nodesets; the broken loop's VOUT must lie within 1 mV of the closed loop's at every load. The margins at mos_ss, -40 degC, 1.8 V, 100 nA and 10 pF came out as before to 0.01 deg. Whether the regulator has a second operating point stays the dc bench's check (F7).
     - ``cc_removed`` (-105.1 deg) and ``tail_quadrupled_pm`` (29.7 deg) caught with a value at every run (``signoff run``); ``test_loop_nodesets_interpolated_along_the_sweep`` (a hand interpolation at 10 uA), ``test_loop_sweep_that_cannot_seed_fails``, ``test_ascii_raw_of_a_divider_sweep`` (a hand calculation) and ``test_garbled_ascii_raw_fails``.
   * - T2
     - medium
     - The dc bench's VIN ramp at 1 mA started from the operating point that it checks. On the faulted top cell that point was latched, and each of the ramp's 181 points failed to converge and fell back on a pseudo-transient: 7 minutes for the run at mos_ss, -40 degC, 1.8 V and 100 nA of the fault ``tail_quadrupled_iq``, against at most 18 s for a dc run of the design.
     - The VIN ramp runs only where the load ramp held the operating point within 1 mV; where it did not, the run fails on the load ramp already. The post script accepts a missing VIN ramp only then.
     - ``test_vin_ramp_left_out_after_a_failed_load_ramp_still_fails``, ``test_vin_ramp_left_out_after_a_held_load_ramp_fails``; the faulted run at mos_ss, -40 degC, 1.8 V, 100 nA took 31 s (``signoff sim``) and still failed on its second operating point.
   * - T3
     - medium
     - signoff runs the runs of each fault on one thread, the faults side by side, so the two loop faults cost 80 loop runs each in sequence; the first trial of the extracted top cell took 61 min 25 s for ``signoff run`` on 8 cores, past CI's 60 minutes before the tests.
     - The loop bench as in T1; the step bench's largest step of 0.5 us (figures within 2.2 mV of 0.1 us); the power-up bench with KLU. A step of 1 us for the power-up bench was tried and dropped: one case read 17 mV high against 0.5 and 0.2 us.
     - The page "Budget of the sign-off runs", and the duration of every ``.ci/run``.
   * - T4
     - medium
     - Under a layout fault signoff probes only the nets labelled in the top cell, and the dc bench probed PG, so the tap-short fault's ``spec:vout`` entry gave no value at any run.
     - The dc bench probes no inner net; PG's levels at 10 uA and 2 mA (DR1) moved to the load bench, which no fault runs.
     - ``divider_tap_short_vout`` caught at every run (``signoff run``).
   * - T5
     - medium
     - With the capacitors of the top cell placed from their sizes (G1), ``signoff run`` in ``.ci/run`` lost one power-up run of 40 (mos_tt, -40 degC, 3.6 V, 100 nA): ngspice on KLU stopped two cases on a time step too small at a node of the extracted divider with under 1 fF between a wire of 29 ohm and its units, while VOUT left 0 V. Damping the trapezoidal rule (xmu 0.45) or Gear's method ran those cases and stopped others, at this and other conditions, and the same deck under the command's header ran whole on KLU: the failure follows small changes of the deck rather than the circuit. ngspice's default solver ran all 40 conditions whole with the same worst peak (1247.79 mV), at twice KLU's time.
     - The power-up bench runs its deck on KLU as a command bench, and a case that KLU stops runs again alone on the default solver, with a line that says so. A case that stops on both, an abort with every case whole, an exit code or error of another kind, or a case missing fails the run. The deck stays on KLU, because the default solver for every case would take CI to about 58 minutes.
     - ``test_case_stopped_on_klu_runs_again_alone`` (case 4 and the last case, a rerun's peak above and below the others), ``test_deck_that_klu_runs_whole_is_not_run_again``, ``test_runs_that_do_not_end_whole_fail`` (eight logs), ``test_deck_without_klu_is_refused`` and ``test_command_without_its_inputs_fails``. The bench's ``simulate`` on the deck that failed in CI reran cases 0 and 18 and gave 1220.11 mV, as the default solver did for all 19 cases.
   * - T6
     - high
     - The first version of G4's fix, without MNL, met the mismatch rows on the extracted top cell but took the power-up bench's IBIAS-loss case to 1709 to 2351 mV at every corner (2351 mV at mos_ss, 125 degC, 3.6 V, 250 nA). With IBIAS gone the bleed stops, and P, held on the larger Cp by MNX's decaying current, kept gm2 sinking PGA, so PG stayed where the loop had left it and the pass device charged VOUT.
     - gm2 and MNX stand on MNL, two copies of the leg's NMOS on IBIAS, which limit gm2 to twice its standing current, and to a falling copy of IBIAS once it is lost. Modelled in weak inversion, MNL degenerated gm2 harder than the sizer saw and the worst PSRR fell to 39.17 dB, so the sizer reads MNL's conductance from the EKV model; three copies held the PSRR but took the slow ramp of the power-up bench to 1326.8 mV. The worst case of the bench then read 1264.3 mV.
     - ``powerup_peak`` in every ``signoff run``; ``test_gm2_limit_holds_the_ibias_loss_peak`` and ``test_ibias_loss_peak_without_gm2_limit_fails`` (``tests/cases/gm2_limit_removed.patch`` on a copy of the netlist writer) at mos_ss, 125 degC, 3.6 V and 250 nA on the schematic.
   * - G1
     - high
     - The sizer accepts other specifications, but the layout generator failed on three of four tried: VOUT 1.0 V from VREF 0.6 V (a divider of 8 + 12 units) stopped in KLayout on the divider's plan of two equal strings and left no GDS of any cell, with no cell named; a bleed of 16 x IBIAS (10 uA to 1 mA into 10 to 50 pF, or IBIAS 200 to 500 nA) stopped on the bias cell's fixed plan of 20 fingers; with Cc of 5.0 pF (IBIAS 200 to 500 nA) PG, P and the bias cell's VG were one net in LVS of ldo_aon, because the capacitors' spots and lanes were fixed numbers; a bias cell 0.9 um taller (IBIAS 120 to 300 nA) broke TM1.b between its own capacitor and the lane of Cp; and at 5 mA the 2 um VIN and VOUT straps carried 2.5 mA/um against 2 mA/um, which no check saw.
     - The rows cells' plans and the divider's interleave follow ``design.json`` (``layout/plans.py``): unequal strings are mirrored about the row's centre, and ``size`` refuses on paper a split or a finger count that the plans cannot draw, naming the cell and the rule. The top cell places its capacitors and their TopMetal1 lanes from the cells' real sizes and the kit's spacings. The sizer sizes the VIN and VOUT straps from the largest load at 2 mA/um and counts their Via2 at 0.4 mA each. An emit that fails in KLayout names the cell and writes no GDS or LEF of any cell. CI draws five sizes besides the always-on design.
     - ``make signoff-sizes`` in every ``.ci/run``: vout_1v0, bleed_16, cc_large, bias_tall and load_5ma of ``tests/cases/sizes/`` clean in DRC, LVS and LEF (the page "The regulator", "Other sizes"). ``test_divider_interleave`` (8 + 12, 12 + 8, 10 + 10, 12 + 12), ``test_centroid_check_catches_strings_side_by_side``, ``test_divider_refuses_a_string_it_cannot_draw``, ``test_bias_plan_follows_the_bleed``, ``test_fast_path_plan_follows_the_tail``, ``test_plan_refuses_fingers_that_the_design_does_not_give``, ``test_sizer_refuses_on_paper_what_the_layout_cannot_draw``, ``test_strap_width_against_the_load`` (2 and 5 mA, read from the drawn top cell) and ``test_failed_emit_leaves_no_gds_and_names_the_cell``.
   * - G3
     - medium
     - ``LdoSpec(vout=1.0)`` from Python and a specification without ``[limits]`` kept the always-on window of 1.17 to 1.23 V for VOUT and its 1.32 V power-up peak, and ``--vout 1.0`` moved neither. A spread limit of 10 mV was not judged on paper: the sizer predicted 19.3 mV at 3 sigma, printed it and wrote the design. The printout spoke of the conditions of the lock for any specification.
     - Limits not given follow VOUT (a window of 2.5 % either side and a power-up peak of 1.1 VOUT) and the rest keep the always-on regulator's; a window that misses VOUT or a peak below it is refused with the key named and nothing written. ``size`` prints the limits it holds, given or default, with its prediction beside each. The output spread joins the quiescent current, the margins and the PSRR among the predictions held on paper, and a plan that misses it is passed over, naming the equation. The printout speaks of the specification's conditions.
     - ``test_limits_not_given_follow_vout``, ``test_vout_of_1v2_without_limits_keeps_the_table``, ``test_vout_replaced_moves_the_limits_that_follow_it``, ``test_limits_just_past_and_at_vout``, ``test_refused_with_key_named`` (``vout_window_missed``, ``powerup_below_vout``), ``test_size_prints_the_limits_and_which_were_taken_by_default``, ``test_size_refuses_limits_that_miss_vout`` and ``test_spread_limit_just_under_and_over_the_prediction`` (0.5 % under the prediction refused, 0.1 % over it accepted).
   * - G4
     - high
     - In 30 fixed-seed mismatch samples of the schematic at mos_tt, -40 degC and 100 pF the loaded margin fell to 43.3 deg (3.6 V, 250 nA) and 45.0 deg (1.8 V, 100 nA), the no-load margin to 24.1 deg and the phase dip to 10.6 deg, against 63.3, 49.9 and 22 deg nominal. The fast path's offset current lands on PGA, and gm2, standing at IBIAS / 51, took it up at up to ten times its current or cut off. The lock now holds the loaded margin in each sample (``phase_margin_mismatch``, binding) and the no-load margin the same way (stretch).
     - gm2 stands at the tail leg's current (0.5 x IBIAS) and mirrors MNX, a replica of its finger in a series stack that loads P, so the preamplifier's gain is gm_pre / gm_x and K = m gm_pre / gm1 = 10 holds over IBIAS, temperature and the offset current. gm2 and MNX share MNL, two copies of the leg that degenerate both and limit gm2 to twice its current (T6). The accurate pair and loads moved to L = 10 um nearer moderate inversion, and the tail to 0.5 x IBIAS. The sizer predicts the offset current's sigma from the kit's mismatch and the areas, solves the loop with it at +-3 sigma, and refuses a plan where gm2 or MNX cuts off, naming the equation. On the extracted top cell the least loaded margin of 120 runs was 63.21 deg, the least no-load margin 49.14 deg and the least dip 31.14 deg.
     - ``phase_margin_mismatch`` and ``phase_margin_no_load_mismatch`` in every ``signoff run``; ``test_offset_current_taken_up_by_gm2`` and ``test_offset_current_seen_by_mnx`` (30 samples, sigma within 30 % of the prediction), ``test_fast_offset_current_by_hand``, ``test_cut_off_refused_just_past_the_edge`` (gm2 and MNX), ``test_worst_of_in_both_orders`` and ``test_mnx_carries_gm2_share`` (MNX's current against gm2's share at balance, within 1 nA and 5 %).
   * - G7
     - medium
     - A random draw of 4 of 12 planted schematic changes (seed 20261225) was run through the dc, line, load, loop, psrr and powerup benches at every corner. Caught: one fast-path input device at half width (margin 20.9 deg, power-up 1428 mV) and the edge tracker disconnected (power-up 1630 mV). Two survived every binding row: the bleed halved, and RBRK a hundred times longer (3.7 kohm).
     - None for either. Halving the bleed cut the quiescent current by 2.5 uA and the no-load margin to 39.8 deg; the no-load margin is a stretch row, because no load lies outside the specification's load range, so only that row sees it. RBRK a hundred times longer is harmless: with the few pF of PG its pole stays near 7 MHz, far above the crossing near 100 kHz.
     - The stretch row ``phase_margin_no_load`` in every sign-off, which signoff prints as missed wherever the margin falls below 45 deg. The draw was a score of the benches, not a gate, and no fault of CI is chosen by it.
   * - G14
     - high
     - On the extracted top cell at mos_tt, -40 degC and 100 pF, 107 of 120 mismatch runs of the loop bench failed its own check that the broken loop sits at the closed loop's VOUT within 1 mV. The kit draws each device's mismatch in the order the netlist is expanded, and taking RBRK out shifted the draws of every device after it (RBRK is the 157th of 190 devices there and the last on the schematic).
     - The loop bench keeps RBRK's line in place and moves both of its resistor terminals to its PG-side net, where it carries no current, and the probe stands beside it. The rsil model draws three values of its own under mismatch, so it must stay. All 120 runs gave a value in ``signoff run``.
     - ``test_broken_loop_keeps_the_closed_loops_sample`` (a typed extracted netlist with RBRK between mismatched devices, one sample, broken and closed loops at 1.18428 V both), ``test_removed_rbrk_shifts_the_later_draws`` (the old way 27.5 mV off in the same sample) and ``test_extracted_form_is_found`` (the device list and order kept).
