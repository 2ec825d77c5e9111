Budget of the sign-off runs
===========================

The lock runs every binding row at the five mos corners and at every combination of its ``at``, so the count of runs follows from it. This table holds the counts and the measured time of one run of each bench. Later benches add their rows, and the first extracted top cell replaces the schematic times with measured ones. Where the total grows past the CI budget of 60 minutes, runs are made cheaper (fewer AC points, a coarser step where the figure does not move), and no row, corner, ``at`` value or sample is dropped.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - analyses a run
     - schematic (s)
     - pass array and PG extracted (s)
     - core-seconds
   * - dc
     - 40
     - 4 operating points
     - 0.53
     - 
     - 21
   * - line
     - 20
     - 2 operating points
     - 0.38
     - 
     - 8
   * - load
     - 40
     - 2 operating points
     - 0.39
     - 
     - 16
   * - loop
     - 80
     - 10 operating points, 10 AC sweeps of 201 points
     - 3.0
     - 3.4
     - 272
   * - psrr
     - 80
     - 3 AC points
     - 0.45
     - 0.55
     - 44
   * - mc
     - 240
     - 1 operating point
     - 0.4
     - 
     - 96
   * - dc (with the ramps of F7)
     - 40
     - 4 operating points, 2 DC sweeps
     - 0.6
     - 
     - 24
   * - powerup (short form, in CI)
     - 40
     - 19 transients, 0.73 to 1.72 ms each
     - 24.8 (1.30 a transient)
     - 
     - 992
   * - powerup (long form, outside CI)
     - 40
     - 84 transients
     - 107 (1.27 a transient)
     - 
     - 4268
   * - step
     - 20
     - 1 transient of 1.2 ms
     - 6.3
     - 
     - 126
   * - faults cc_removed and tail_quadrupled_pm (loop)
     - 160
     - as loop
     - 3.0
     - 3.4
     - 544

The times are wall-clock seconds of one run on one thread, at mos_tt, -40 degC, 1.8 V, 100 nA and 100 pF. The extracted column swaps the pass array for its RC extraction (``signoff extract signoff/aon.toml pass_pmos``) and splits PG into a ladder of 20 pieces of 0.1 ohm and 4 fF, about 200 um of Metal2, the length that the top cell's PG is expected to have. The core-seconds take the larger time. The loop bench sweeps 1 Hz to 10 GHz at 20 points a decade, which puts a point every 12 % in frequency, and the margin is read between points, so we keep that count.

The power-up bench's short form runs 19 transients in one deck: a 10 us VIN ramp took 0.93 s and a 1 ms ramp 1.87 s on one thread (mos_tt, -40 degC, 1.8 V, 100 nA), and the whole run 24.8 s. Its long form (``make powerup-long``) ran 3360 transients, 84 at each of the 40 conditions, in 13 min 44 s on 7 workers (71 min of CPU). The step bench's one transient covers the VIN steps and both load steps.

The planted faults ``cc_removed`` and ``tail_quadrupled_pm`` run the loop bench again on their own copies, 80 runs each, and ``tail_quadrupled_iq`` would run the dc bench once the row it guards passes. A whole ``signoff run signoff/aon.toml`` of the tree that added the Monte Carlo bench took 174 s on 8 cores, 38 s of it in spec on the schematic and 135 s in the five faults. With the power-up and step benches, the CI run of the tree that added the hold (a clean clone, 8 cores) spent 232 s in spec and 324 s in the faults, and the whole of ``.ci/run`` took 756 s, the tests 134 s of it.
