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
     - the IBIAS diode MN0, the PMOS bias PB (MN1 into the diode MP0), and the no-load bleed MN2 of 16 x IBIAS from VOUT
   * - fast_path
     - VIN, VSS, PB, VREF, FB, PG
     - tail MP1 (2 x IBIAS) and PMOS pair MP2 (VREF) and MP3 (FB); FB's side mirrors through MN2 and MN4 straight to a sink at PG, and VREF's side through MN1, MN3 and the PMOS mirror MP4, MP5 to a source at PG
   * - accurate_path
     - VIN, VSS, IBIAS, VREF, FB, PG, P
     - tail leg MN1 into the diode MP1 (0.5 x IBIAS), tail MP2, PMOS pair MP3 (VREF) and MP4 (FB) on the loads MN2 and MN3 with the output P on FB's side, gm2 MN4 from P onto PG against the source MP5
   * - cap_cc, cap_cp, cap_out
     - PLUS, MINUS
     - Cc from PG (PLUS) to VOUT, Cp from P to VSS, and the on-chip output capacitor
   * - ldo_aon
     - VIN, VOUT, VSS, VREF, IBIAS
     - the cells above with pass_pmos and fb_divider, and RBRK

Both amplifiers drive the net PGA, which joins the pass gates and Cc on PG through one rsil resistor RBRK (1 x 4 um, 37 ohm). RBRK is where the loop bench breaks the loop (R3), and with the 5 pF of Cc and the pass gates on PG its pole lies above 500 MHz. Both amplifiers drive PGA from mirrored output branches, so PG spans from about 0.2 V to VIN less 0.2 V (DR1). When FB rises, the fast path's sink at PG loses current and its source gains it, and the preamplifier's output P falls, so gm2 sinks less. Both pull PG up and turn the pass device down. Every current of the accurate path is a mirror of its tail leg MP1, so a change of the leg moves the whole path.

Sizing
------

Devices are sized at the geometric mean of the IBIAS range (158 nA), mos_tt and 27 degC, from W = I / (ID/W) at a chosen gm/ID and length. Mirrors sit at L = 10 um and gm/ID of 10 (PMOS) and 15 (NMOS), because at tens of nanoamperes a shorter device falls below the minimum width. The input pairs sit in weak inversion (gm/ID 20) at L = 2 um (fast) and 4 um (accurate). The preamplifier's loads are short (L = 1 um) to keep its gain and the phase dip of the two integrators in bounds (F3). Mirror ratios are exact multiples of one unit width at one length.

The pass array takes its finger current from the PMOS table at mos_ss, 125 degC, VSG 1.6 V and VSD 0.6 V (117.9 uA), and 2.4 mA needs 22 fingers. The sizer then refuses on paper where the input pairs lack headroom at VIN minimum (VREF + VSG of the pair + VDSsat of the tail, at every corner and the largest IBIAS), where PG would leave the range of its sinks and sources, and where the branches exceed the quiescent-current limit. Each refusal names its equation.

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
     - 16
     - 1.60
     - 4.00
   * - fast path: tail, diode branch, output branch
     - 2 + 1 + 1
     - 0.40
     - 1.00
   * - accurate path: leg, tail, gm2 branch
     - 0.5 + 1 + 1
     - 0.25
     - 0.63
   * - divider
     - 
     - 1.00
     - 1.00
   * - total
     - 
     - 3.45
     - 7.13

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
     - 3.31 to 7.47 uA, worst at mos_ff, 125 degC, 3.6 V, 250 nA
   * - output voltage at 1 mA
     - 1170 to 1230 mV
     - 1200.0 to 1200.5 mV
   * - line regulation
     - at most 10 mV
     - 0.26 to 0.39 mV
   * - load regulation
     - at most 15 mV
     - 0.11 to 0.28 mV

The dc bench also prints PG at 10 uA and at 2 mA. PG reached 2866 mV at mos_ss, -40 degC, 3.6 V, 250 nA and 10 uA, 3201 mV at mos_ff, 125 degC, 3.6 V, 100 nA and 10 uA, and 355 mV at mos_ss, 125 degC, 1.8 V, 250 nA and 2 mA, with VOUT within 0.6 mV of 1.2 V in each. The sizer predicts PG between 0.356 and 3.217 V over the corners.

The sizer's quiescent current of each block was held against the ``blocks`` bench (``signoff sim signoff/aon.toml blocks --schematic --corner mos_tt --at temp=27 --at vdd=1.8 --at ibias=100n,250n``), and ``test_block_currents_against_ngspice`` repeats it on every test run.

.. list-table::
   :header-rows: 1

   * - block
     - predicted, 100 / 250 nA
     - simulated, 100 / 250 nA
   * - bias (IBIAS, PB and the bleed)
     - 1.80 / 4.50 uA
     - 1.82 / 4.53 uA
   * - fast path
     - 0.40 / 1.00 uA
     - 0.41 / 1.01 uA
   * - accurate path
     - 0.25 / 0.63 uA
     - 0.24 / 0.60 uA
   * - whole regulator
     - 3.45 / 7.12 uA
     - 3.46 / 7.14 uA

Loop on the schematic
---------------------

``benches/loop.py`` replaces RBRK with Tian's probe and prints the margin at every 0 dB crossing for loads of 10 uA, 100 uA, 1 mA and 2 mA, the margin with no load, and ``phase_dip``. ``benches/psrr.sp`` prints the rejection of VIN at 1 kHz at 10 uA, 1 mA and 2 mA. ``signoff sim signoff/aon.toml loop --schematic`` (80 runs) and ``psrr`` (80 runs) gave:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - schematic
     - worst at
   * - phase margin
     - at least 45 deg
     - 30.8 to 51.5 deg, 76 of 320 below 45
     - mos_fs, -40 degC, 3.6 V, 250 nA, 100 pF, 10 uA
   * - phase margin, no load
     - at least 45 deg (stretch)
     - 12.8 to 45.6 deg
     - mos_fs, -40 degC, 3.6 V, 250 nA, 100 pF
   * - phase_dip
     - at least 20 deg (goal)
     - 7.2 to 12.2 deg
     - mos_ss, -40 degC, 3.6 V, 250 nA, 100 pF
   * - PSRR at 1 kHz
     - at least 40 dB
     - 53.3 to 71.5 dB
     - mos_ss, 125 degC, 1.8 V, 100 nA, 10 pF, 2 mA

Every crossing lay between 29 and 128 kHz. The margin and the dip are short because Cc, Cp and the output capacitor are still the provisional 5, 5 and 10 pF, and the crossing of the two paths sits at the unity-gain frequency instead of near a quarter of it. That is the next step of the work. At FB (``loopfb``, mos_tt, 27 degC, 1.8 V, 158.1 nA, 1 mA) the DC loop gain was 100.1 dB, the -3 dB frequency 49 Hz and the unity-gain frequency 64.8 kHz, against the sizer's 86.1 dB and 50.3 kHz.
