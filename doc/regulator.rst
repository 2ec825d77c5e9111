The regulator
=============

``ldo_aon`` regulates 1.2 V from 1.8 to 3.6 V with a PMOS pass array whose gate PG is driven by two error amplifiers in parallel. The fast path is a symmetrical OTA with low gain and a wide band. The accurate path is a five-transistor preamplifier followed by a second transconductor gm2, with high gain and a narrow band, and it sets the DC output. Every current is a copy of IBIAS, which the block sinks on its IBIAS pin. ``suwldosizer size specs/aon_1v2.toml --topology dual-ea`` sizes it from the gm/ID tables, and ``emit --spice`` writes one subcircuit a cell.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VIN
     - power
     - input, 1.8 to 3.6 V
   * - VOUT
     - output
     - 1.2 V, 10 uA to 2 mA
   * - VSS
     - ground
     - ground and substrate
   * - VREF
     - input
     - 0.6 V reference
   * - IBIAS
     - input
     - bias current sunk by the block, 100 to 250 nA

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - content
   * - bias
     - VIN, VSS, IBIAS, VOUT, PB
     - the IBIAS diode MN0, the PMOS bias PB (MN1 into the diode MP0), and the no-load bleed MN2 of 20 x IBIAS from VOUT
   * - fast_path
     - VIN, VSS, PB, VREF, FB, PG
     - tail MP1 (2 x IBIAS) and PMOS pair MP2 (VREF) and MP3 (FB); FB's side mirrors through MN2 and MN4 straight to a sink at PG, and VREF's side through MN1, MN3 and the PMOS mirror MP4, MP5 to a source at PG
   * - accurate_path
     - VIN, VSS, IBIAS, VREF, FB, PG, P
     - tail leg MN1 into the diode MP1 (0.5 x IBIAS), tail MP2, PMOS pair MP3 (VREF) and MP4 (FB) on the loads MN2 and MN3 with the output P on FB's side, gm2 MN4 (IBIAS / 8, at L = 4 um) from P onto PGA against the source MP5
   * - cap_cc, cap_cp, cap_out
     - PLUS, MINUS
     - Cc from PG (PLUS) to VOUT, Cp from P to VSS, and the on-chip output capacitor
   * - ldo_aon
     - VIN, VOUT, VSS, VREF, IBIAS
     - the cells above with pass_pmos and fb_divider, and RBRK

Both amplifiers drive the net PGA, which joins the pass gates and Cc on PG through one rsil resistor RBRK (1 x 4 um, 37 ohm). RBRK is where the loop bench breaks the loop (R3), and with the 5 pF of Cc and the pass gates on PG its pole lies above 500 MHz. Both amplifiers drive PGA from mirrored output branches, so PG spans from about 0.2 V to VIN less 0.2 V (DR1). When FB rises, the fast path's sink at PG loses current and its source gains it, and the preamplifier's output P falls, so gm2 sinks less. Both pull PG up and turn the pass device down. Every current of the accurate path is a mirror of its tail leg MP1, so a change of the leg moves the whole path.

Sizing
------

Devices are sized at the geometric mean of the IBIAS range (158 nA), mos_tt and 27 degC, from W = I / (ID/W) at a chosen gm/ID and length. Mirrors sit at L = 10 um and gm/ID of 10 (PMOS) and 15 (NMOS), because at tens of nanoamperes a shorter device falls below the minimum width. The input pairs sit in weak inversion (gm/ID 20) at L = 2 um (fast) and 4 um (accurate). The preamplifier's loads are short (L = 1 um) to keep its gain in bounds (F3). gm2 carries only an eighth of IBIAS and is sized to do so at the loads' VGS, where P rests. With the preamplifier's gain A1 of about 110, the accurate path then adds K = A1 gm2 / gm1 of about 18 to the fast path's gain. Between the preamplifier's pole and the crossing of the two paths the loop holds two integrators, and the phase stays 2 atan(1 / sqrt(1 + K)) from -180 degrees, about 26 degrees, so a larger gm2 would buy PSRR with the phase dip. Mirror ratios are exact multiples of one unit width at one length.

The pass array takes its finger current from the PMOS table at mos_ss, 125 degC, VSG 1.6 V and VSD 0.6 V (117.9 uA), and 2.4 mA needs 22 fingers. The sizer then refuses on paper where the input pairs lack headroom at VIN minimum (VREF + VSG of the pair + VDSsat of the tail, at every corner and the largest IBIAS), where PG would leave the range of its sinks and sources, and where the branches exceed the quiescent-current limit. Each refusal names its equation.

Compensation
------------

The sizer holds a small-signal model of the loop (``sizing/loop_model.py``): PGA, PG, VOUT and P with the transconductances, output conductances and gate capacitances that the tables give at each device's operating point, the mirror poles of both paths, RBRK, Cc, Cp and the load. It breaks the model at RBRK with the loop bench's two injections, at FB for the report, and drives VIN for the PSRR, at every corner, temperature, VIN, IBIAS and load capacitance of the lock and at each load.

It tries the plans of fast-path current and bleed in the order of their quiescent current (2 x IBIAS and a bleed of 16, 20 or 24 x IBIAS, then 4 x IBIAS). For each, and for each crossing of the paths wz = gm_pre gm2 / (Cp gm1) at 1/2 to 1/8 of the unity-gain frequency beta gm1 / Cc, it finds the least Cc whose margins hold everywhere, and Cp from wz. Of those crossings it takes the one with the best PSRR (F4). The margins must clear their limits by 8 degrees and the phase dip its goal by 3 degrees, because the model read 4 to 6 degrees more margin than ngspice at -40 degC, where its table of 5 um wide devices misses the narrow gm2 and loads. The PSRR must clear its limit, and the model read it 2 dB below ngspice. The first plan that holds everything wins, and where none does the sizer refuses, naming the output pole, the phase dip or the trade between margin and PSRR.

For the reference specification the bleed of 16 x IBIAS left the margin with no load short on paper, and 20 x IBIAS held it with Cc = 4.0 pF and Cp = 2.55 pF, the crossing of the paths at a sixth of the unity-gain frequency.

Branch currents
---------------

The sizer prints every branch. At IBIAS 100 and 250 nA they are:

.. list-table::
   :header-rows: 1

   * - branch
     - x IBIAS
     - uA at 100 nA
     - uA at 250 nA
   * - IBIAS itself
     - 1
     - 0.10
     - 0.25
   * - PB diode MP0 and MN1
     - 1
     - 0.10
     - 0.25
   * - bleed MN2 from VOUT
     - 20
     - 2.00
     - 5.00
   * - fast path: tail, diode branch, output branch
     - 2 + 1 + 1
     - 0.40
     - 1.00
   * - accurate path: leg, tail, gm2 branch
     - 0.5 + 1 + 0.125
     - 0.16
     - 0.41
   * - divider
     - 
     - 1.00
     - 1.00
   * - total
     - 
     - 3.76
     - 7.91

DC figures on the schematic
---------------------------

``signoff sim signoff/aon.toml dc --schematic`` (and ``line``, ``load``) ran every corner, temperature, VIN and IBIAS end of the lock on the schematic netlist of the design that this page describes.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - schematic, over 40 runs (line: 20)
   * - quiescent current
     - at most 10 uA
     - 3.64 to 8.27 uA, worst at mos_ff, 125 degC, 3.6 V, 250 nA
   * - output voltage at 1 mA
     - 1170 to 1230 mV
     - 1199.1 to 1200.0 mV
   * - line regulation
     - at most 10 mV
     - 0.06 to 0.22 mV
   * - load regulation
     - at most 15 mV
     - 0.15 to 0.57 mV

The dc bench also prints PG at 10 uA and at 2 mA. PG reached 2863 mV at mos_ss, -40 degC, 3.6 V, 250 nA and 10 uA, 3197 mV at mos_ff, 125 degC, 3.6 V, 100 nA and 10 uA, and 355 mV at mos_ss, 125 degC, 1.8 V, 250 nA and 2 mA, with VOUT within 0.7 mV of 1.2 V in each. The sizer predicts PG between 0.356 and 3.217 V over the corners.

The sizer's quiescent current of each block was held against the ``blocks`` bench (``signoff sim signoff/aon.toml blocks --schematic --corner mos_tt --at temp=27 --at vdd=1.8 --at ibias=100n,250n``), and ``test_block_currents_against_ngspice`` repeats it on every test run.

.. list-table::
   :header-rows: 1

   * - block
     - predicted, 100 / 250 nA
     - simulated, 100 / 250 nA
   * - bias (IBIAS, PB and the bleed)
     - 2.20 / 5.50 uA
     - 2.22 / 5.54 uA
   * - fast path
     - 0.40 / 1.00 uA
     - 0.41 / 1.01 uA
   * - accurate path
     - 0.16 / 0.41 uA
     - 0.16 / 0.39 uA
   * - whole regulator
     - 3.76 / 7.91 uA
     - 3.78 / 7.94 uA

Loop on the schematic
---------------------

``benches/loop.py`` replaces RBRK with Tian's probe and prints the margin at every 0 dB crossing for loads of 10 uA, 100 uA, 1 mA and 2 mA, the margin with no load, and ``phase_dip``. ``benches/psrr.sp`` prints the rejection of VIN at 1 kHz at 10 uA, 1 mA and 2 mA. ``signoff sim signoff/aon.toml loop --schematic`` (80 runs) and ``psrr`` (80 runs) gave, beside the sizer's predictions:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - schematic
     - worst at
     - predicted
   * - phase margin
     - at least 45 deg
     - 62.2 to 78.1 deg
     - mos_fs, -40 degC, 3.6 V, 250 nA, 100 pF, 10 uA
     - 67.2 deg, same condition
   * - phase margin, no load
     - at least 45 deg (stretch)
     - 49.2 to 73.9 deg
     - mos_fs, -40 degC, 3.6 V, 250 nA, 100 pF
     - 54.5 deg (mos_ff, -40 degC)
   * - phase_dip
     - at least 20 deg (goal)
     - 26.9 to 34.4 deg
     - mos_ss, -40 degC, 1.8 V, 100 nA, 100 pF
     - 27.7 deg
   * - PSRR at 1 kHz
     - at least 40 dB
     - 45.1 to 62.5 dB
     - mos_ss, 125 degC, 1.8 V, 100 nA, 10 pF, 2 mA
     - 43.2 dB, same corner and load at 100 pF

Every crossing lay between 27 and 123 kHz. At FB (``loopfb``, ``loopfb_fast`` and ``loopfb_accurate`` at mos_tt, 27 degC, 1.8 V, 158.1 nA, 100 pF and 1 mA) the schematic and the sizer gave:

.. list-table::
   :header-rows: 1

   * - loop
     - DC loop gain, simulated / predicted
     - unity-gain frequency, simulated / predicted
   * - whole regulator
     - 94.4 / 96.0 dB
     - 62.3 / 61.5 kHz
   * - fast path alone (P held)
     - 71.5 / 74.0 dB
     - 60.5 / 60.4 kHz
   * - accurate path alone (the fast path's input held)
     - 93.8 / 95.3 dB
     - 28.8 / 25.1 kHz

The DC loop gain of the fast path is 1.33 times too high on paper and that of the whole regulator 1.20 times, so both stand in ``signoff/pending``. ``test_loop_at_fb_against_ngspice`` repeats the comparison on every test run and fails outright at a factor of 2.
