Budget of the sign-off runs
===========================

The lock runs every binding row at the five mos corners and at every combination of its ``at``, so the count of runs follows from it. This table holds the counts and the measured time of one run of each bench on the netlist extracted from the top cell. Where the total grows past the CI budget of 60 minutes, runs are made cheaper (fewer analyses, a coarser step where the figure does not move), and no row, corner, ``at`` value or sample is dropped.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - analyses a run
     - schematic (s)
     - extracted top cell (s)
     - core-seconds, extracted
   * - dc (with the ramps of F7)
     - 40
     - 4 operating points, 2 DC sweeps
     - 0.6
     - 24.8
     - 991
   * - line
     - 20
     - 2 operating points
     - 0.38
     - 3.8
     - 77
   * - load
     - 40
     - 2 operating points
     - 0.39
     - 4.5
     - 181
   * - loop
     - 80
     - 1 DC sweep of 41 points, then for each of 5 loads a deck of 2 AC sweeps of 201 points, each on its own operating point
     - 3.0
     - 12.7
     - 1014
   * - loop, the mismatch rows (30 samples at 4 conditions)
     - 120
     - as loop; every run whole since the broken loop keeps RBRK in place (G14)
     - 
     - 12.1
     - 1449
   * - psrr
     - 80
     - 3 AC points
     - 0.45
     - 6.4
     - 512
   * - mc
     - 240
     - 1 DC sweep of 11 points
     - 0.4
     - 3.6
     - 870
   * - powerup (short form, in CI)
     - 40
     - 19 transients, 0.73 to 1.72 ms each, largest step 0.5 us, KLU; a case that KLU stops runs again alone without it
     - 24.8
     - 136.3
     - 5453
   * - powerup (long form, outside CI)
     - 40
     - 84 transients
     - 107
     - 
     - 
   * - step
     - 30
     - 1 transient of 1.2 ms, largest step 0.5 us
     - 6.3 (at 0.1 us)
     - 16.3
     - 488
   * - faults cc_removed and tail_quadrupled_pm (loop)
     - 160
     - as loop
     - 
     - 23.1 and 24.4
     - 3802
   * - faults tail_quadrupled_iq, tail_quadrupled_vout and divider_tap_short_vout (dc)
     - 120
     - as dc; a run of the faulted tail at -40 degC and 1.8 V falls back on a pseudo-transient at 1 mA
     - 
     - 33.0, 31.2 and 28.3
     - 3702
   * - the other sizes (``make signoff-sizes``)
     - 5
     - size, emit, and signoff's drc, lvs and lef
     - 
     - 22 to 24 s each, 42 s for all five side by side, beside the sign-off's drc, lvs and pex
     - about 230

The extracted column is the mean of the runs of ``signoff run signoff/aon.toml`` in a ``.ci/run`` of commit d022547 on a clean clone (8 cores, each run on one thread, from the first to the last file that the run wrote), and the core-seconds are their sum. Up to three schematic runs of a study ran beside it, so these figures are a little high; a run alone is faster (a power-up run took 70 s alone against about 100 s under load in an earlier measurement). The schematic column is the earlier measurement of one run at mos_tt, -40 degC, 1.8 V, 100 nA and 100 pF, some of it at the earlier steps named there.

Three benches were made cheaper for the extracted top cell, whose netlist holds 744 nodes, 1257 resistors and 1191 capacitors besides its 190 devices. Most of a run's time is the loading of the kit's OSDI models (34 ms an iteration), so the count of Newton iterations sets it.

- loop: the first form solved each operating point from scratch, 20 a run (5 for the closed loop, and for the broken loop one before each load and one within each of its 10 AC sweeps); each took gmin stepping, 1.3 s on the extracted netlist, and a run 22 to 48 s. Now one DC sweep of the closed loop from no load to 2 mA in steps of 100 uA is solved from scratch only at its first point, and each load's deck starts its three operating points at the sweep's node voltages as nodesets (0.6 s each, without gmin stepping). At mos_ss, -40 degC, 1.8 V, 100 nA and 10 pF the margins and the dip came out as before to 0.01 deg (68.35, 71.59 and 19.05 deg), and a run took 15 s of ngspice against 43 s.
- loop, second step: a broken loop's operating point took 12 iterations of 77 ms with 915 nodesets (one for every piece of the extracted nets) and 11 iterations of 11 ms with 221 (one for each net), against 0.8 ms an iteration without nodesets, and every AC sweep solves its own point. Now each net gets one nodeset, each of the two AC sweeps keeps its operating point (option keepopinfo) for the check of VOUT in place of a third point, and these points converge to a relative tolerance of 1e-4, since at the default one stopped where its start left it (the margin at 10 uA moved 0.13 deg between two sets of nodesets). The closed loop's sweep went to steps of 50 uA, because from no load to 100 uA continuation failed and ngspice fell back on gmin stepping. At mos_tt, -40 degC, 1.8 V, 100 nA and 100 pF the margins and the dip came out as before to 0.01 deg (72.01, 79.23, 80.93, 80.96, 53.998 and 33.06 deg), and over three runs of each, alone, the bench took 0.53 times as long as before (median 15.9 s of wall time against 30.1 s). Ten points a decade in place of twenty saved another 12 % but moved the margins by up to 0.07 deg, so the sweep keeps twenty.
- powerup: KLU, ngspice's other sparse solver, halved a run on the extracted top cell in the first trial, and a run took 70 s alone with it (mos_ff, 125 degC, 3.6 V, 250 nA); each case starts from zero (uic), so no operating point is solved, where KLU failed on the extracted netlist. A largest step of 2 us and of 1 us was tried and dropped: at 1 us one case's peak read 17 mV high on the schematic (1256.5 against 1239.0 mV at 0.5 us and 1237.4 mV at 0.2 us; mos_fs, 125 degC, 3.6 V, 100 nA), and with KLU both stopped on a time step too small at one condition of the schematic each. The bench stays at 0.5 us, the largest share of the sign-off's time.
- step: the largest step went from 0.1 to 0.5 us; the three figures moved by 2.2 mV at most (at mos_ss, -40 degC, 1.8 V, 100 pF), and a run took 8 s against 44 s.
- mc reaches 1 mA by a DC sweep of the load in 100 uA steps rather than straight (one sample's operating point fell back on a pseudo-transient there); the trial of 50 uA steps took 3 s a run.

A first trial of the extracted top cell with the earlier benches took 61 min 25 s for ``signoff run`` on 8 cores (spec 1036 s, faults 2648 s), because signoff runs the runs of each fault on one thread (``-j 1``), the faults side by side, so the two faults of the loop set the faults' time at 80 loop runs each. The power-up bench's long form (``make powerup-long``) ran 3360 transients, 84 at each of the 40 conditions, in 13 min 44 s on 7 workers (71 min of CPU) on the schematic at 0.5 us; it runs outside CI.

That ``.ci/run`` reached the end of ``signoff run`` in 2777 s (46 min 17 s) on 8 cores: installation, tables and views about 90 s, drc, lvs, pex and lef 28 s, spec 1117 s, and the faults 1583 s, the seven side by side, each with its runs on one thread, so the loop's two faults set the time. The sizes ran in the background during the first minute and added nothing that the run's phases show. The mismatch rows added 120 loop runs and about 1000 core-seconds to the spec; once the loop bench carries each sample through its broken loop (G14), they will cost about as much as the nominal loop runs, 2200 core-seconds. The tests add about three minutes. The power-up bench holds 48 % of the spec's core-seconds. In that run KLU stopped two cases at one condition on a time step too small; the bench now runs such a case again alone on the default solver, which took the whole deck 1.4 to 2 times as long where it ran every case.

The design with gm2 at the leg's current (G4) took 4710 s in a clean ``.ci/run`` (commit ac53563): spec 1777 s, the faults 2042 s and the tests 772 s, over the hour. The loop bench at half its time (see above) and the tests spread over the cores with pytest-xdist brought a clean ``.ci/run`` of commit d022547 to 2743 s (45 min 43 s) on 8 cores: installation, tables and views about 2 min, drc, lvs, pex and lef 33 s, spec 1409 s, the faults 1007 s and the tests 214 s (441 passed, 1 expected failure). The power-up bench now holds 49 % of the spec's core-seconds and the loop bench with its mismatch rows 22 %. In core-seconds the sign-off's runs add up to about 18 500, about 2.6 hours on a machine of 2 cores before the tests; the tests took 728 s on one worker.

