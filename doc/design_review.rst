Design review
=============

Each finding against the plan stands here with the case that fails, its severity, what we did about it, and the test or run that covers it. Where the part is not built yet, the row names the pending row that holds it open. Findings DR1 to DR10 come from the review of the architecture of 2026-12-24. SR1 and SR2 come from a second reading of the plan and the specification, in which nothing was simulated, and each was then run here at the shortest bench that shows it.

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
     - Both amplifiers drive PG from mirrored output branches, so PG spans 0.2 V to VIN - 0.2 V. The power stage sizes the pass device for PG no lower than 0.2 V.
     - Not built yet. The dc bench at those two points comes with the amplifiers (pending rows ``suwldosizer:cell:fast_path``, ``suwldosizer:bench:dc``, ``aon:spec:vout``).
   * - DR2
     - high
     - At no load the pass device carries only the divider current (0.69 uA at res_wcs and -40 degC). Macro-models give 14.5 to 29 degrees of phase margin there, and that is exactly where the quiescent current is measured.
     - Compensation planned at the divider's worst-corner current, a bleed from the IBIAS mirror rather than a resistor, and adaptive bias of the fast path as the alternative. The locked stretch row ``phase_margin_no_load``.
     - Not built yet (``suwldosizer:stretch:phase_margin_no_load``, ``suwldosizer:cell:bias``, ``suwldosizer:bench:loop``).
   * - DR3
     - high
     - Sizing from a coarser table in CI than on the designer's machine moves an interpolated width by 2.7 % (25 mV grid) to 10.2 % (50 mV), so the committed views differ from the rebuilt ones.
     - One grid for CI and designers. ``emit`` writes to ``build/``, ``make designs`` copies into ``designs/``, and ``[[rebuilt]]`` compares the two.
     - ``test_sizing_repeats_byte_for_byte`` and the ``rebuilt`` check of every sign-off run. The table grid itself comes with the tables (``suwldosizer:build:tables``).
   * - DR4
     - high
     - A break at the pass gate keeps Cc inside the loop, so the crossing moves to about 300 kHz at 10 uA and 60 to 117 MHz at 2 mA into 10 pF. A prediction at FB misses by 3.5 to 1000 times, and a 10 MHz sweep finds no crossing.
     - The sizer predicts the return ratio at the pass gate for the phase-margin row and the FB-broken loop for the report. The loop bench breaks at both points and sweeps 1 Hz to 10 GHz.
     - Not built yet (``suwldosizer:bench:loop``, ``aon:spec:phase_margin``).
   * - DR5
     - high
     - No row bounded VOUT itself. With the divider tap shorted to VOUT, VOUT regulates to 0.6 V and every difference row still passes.
     - The locked row ``vout`` (1170 to 1230 mV at 1 mA). The tap-short fault gets two entries, one for LVS and one for ``spec:vout``.
     - The LVS entry stands: fault ``divider_tap_short`` in ``signoff/aon.toml``, caught by ``lvs:fb_divider``. The ``spec:vout`` entry waits for the dc bench and the top cell (``suwldosizer:fault:tap_short_vout``).
   * - DR6
     - high
     - Magic lists each finger's right-hand diffusion as drain, so a probe that moves only devices with source on VIN and drain on VOUT breaks half of the pass array, and reads 0 dB and 131.5 degrees at 10 uA.
     - Pass devices are matched by model and the unordered pair of VIN and VOUT pieces, and the bench fails unless the moved width adds up to the pass width within 1 % and the broken loop's DC output equals the closed loop's within 1 mV.
     - Not built yet (``suwldosizer:bench:loop``). The extracted form with swapped fingers and a copy with one finger left behind come with the probe.
   * - DR7
     - high
     - A body-bias generator set to 0.4 V reaches 0.54 to 0.8 V over corners and VIN, and at 125 degC the pass leakage at 0.4 V (2.4 to 2.7 uA) exceeds the divider current, so no gate voltage holds VOUT at no load.
     - A generator that does not depend on VIN, a refusal in ``size`` on the predicted worst-corner bias, pass leakage below half the divider current at res_wcs, and a body bench that prints the forward bias and well current at every corner.
     - Not built yet (``suwldosizer:variant:body``, ``suwldosizer:bench:body``). The pass cell already brings its well out as port B for this variant.
   * - DR8
     - medium
     - With the accurate path's current split like the fast path's, a crossing a decade below the unity-gain frequency needs Cp of 50 to 218 pF, which no area budget counted.
     - The sizer meets the crossing with a small gm_pre x gm2, using source degeneration on gm2, and Cp is counted in the area.
     - Not built yet (``suwldosizer:build:sizer``, ``suwldosizer:stretch:area``).
   * - DR9
     - medium
     - Quadrupling a 1 uA tail of the accurate path adds 3 uA and the quiescent current still passes, so the planted tail fault is not caught.
     - Every current of the accurate path is mirrored from its tail leg. The design is never made larger to catch the fault, and a fault that still passes stays listed as a miss.
     - Not built yet (``suwldosizer:fault:tail_quadrupled``).
   * - DR10
     - medium
     - The plan quoted 120 minutes for CI and 30 % agreement for the whole design, against 60 minutes and 20 % for each block.
     - The plan says 60 minutes and 20 % for each block, with every miss printed in ``signoff/pending``.
     - The duration of every ``.ci/run``. The per-block comparisons are not run yet (``suwldosizer:compare:*``).
   * - SR1
     - high
     - VIN rises before IBIAS and VREF arrive. Nothing drives PG, the pass device lifts VOUT, and VOUT lifts PG through Cc until the pass device is almost off. A run of ``tests/cases/powerup_unbiased.sp`` (the committed power-stage views, PG driven only through Cc, VIN 0 to 3.6 V in 100 us, 100 pF load) showed VOUT at 2.92 V (mos_ss, -40 degC) to 3.27 V (mos_ff, 125 degC). The case holds for the plan.
     - Not fixed yet, because the amplifiers and bias are not built. The rule for them is a PG hold circuit that works from VIN alone and holds PG at VIN until IBIAS and VREF are present, and a power-up bench that applies VIN, IBIAS and VREF in each order and bounds peak VOUT at 1.32 V, the rating of the 1.2 V domain.
     - ``suwldosizer:bench:powerup`` in ``signoff/pending``.
   * - SR2
     - high
     - The pin table allows IBIAS from 100 to 250 nA, and the bleed, bias mirrors and amplifiers (5 to 6 uA of the budget) scale with it. Met at 100 nA, the quiescent current is 13.5 to 16 uA at 250 nA. Met at 250 nA, the unity-gain frequency falls to 40 to 60 kHz at 100 nA and the PSRR at 1 kHz to 32 to 36 dB. The benches use one IBIAS, so one convenient value passes every row.
     - Not fixed yet, because the bias is not built. The rule for it is that every row runs at IBIAS 100 nA and 250 nA, and the branch currents must hold over that range (for example by a bias cell that regulates its own current from IBIAS rather than copying it).
     - ``suwldosizer:bench:ibias`` in ``signoff/pending``.
