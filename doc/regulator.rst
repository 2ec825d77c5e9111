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
     - VIN, VSS, IBIAS, VOUT, PB, PGA, VREF, VREFS
     - the IBIAS diode MN0, the PMOS bias PB (MN1 into the diode MP0), the no-load bleed MN2 of 20 x IBIAS from VOUT, and the power-up hold (below), which gives both amplifiers their reference on VREFS
   * - fast_path
     - VIN, VSS, PB, VREF, FB, PG
     - tail MP1 (2 x IBIAS) and PMOS pair MP2 (VREF) and MP3 (FB); FB's side mirrors through MN2 and MN4 straight to a sink at PG, and VREF's side through MN1, MN3 and the PMOS mirror MP4, MP5 to a source at PG
   * - accurate_path
     - VIN, VSS, IBIAS, VREF, FB, PG, P
     - tail leg MN1 into the diode MP1 (0.5 x IBIAS), tail MP2 (0.5 x IBIAS), PMOS pair MP3 (VREF) and MP4 (FB) on the loads MN2 and MN3 with the output P on FB's side, the replica MNX (a diode on P) and gm2 MN4 (0.5 x IBIAS) from P onto PGA against the source MP5, both on MNL, two copies of the leg that limit gm2 to IBIAS
   * - cap_cc, cap_cp, cap_out
     - PLUS, MINUS
     - Cc from PG (PLUS) to VOUT, Cp from P to VSS, and the on-chip output capacitor
   * - ldo_aon
     - VIN, VOUT, VSS, VREF, IBIAS
     - the cells above with pass_pmos and fb_divider, and RBRK

Both amplifiers drive the net PGA, which joins the pass gates and Cc on PG through one rsil resistor RBRK (1 x 4 um, 37 ohm). RBRK is where the loop bench breaks the loop (R3), and with the 5 pF of Cc and the pass gates on PG its pole lies above 500 MHz. Both amplifiers drive PGA from mirrored output branches, so PG spans from about 0.2 V to VIN less 0.2 V (DR1). When FB rises, the fast path's sink at PG loses current and its source gains it, and the preamplifier's output P falls, so gm2 sinks less. Both pull PG up and turn the pass device down. Every current of the accurate path is a mirror of its tail leg MP1, so a change of the leg moves the whole path.

Sizing
------

Devices are sized at the geometric mean of the IBIAS range (158 nA), mos_tt and 27 degC, from W = I / (ID/W) at a chosen gm/ID and length. Mirrors sit at L = 10 um and gm/ID of 10 (PMOS) and 15 (NMOS), because at tens of nanoamperes a shorter device falls below the minimum width. The fast pair sits in weak inversion (gm/ID 20) at L = 2 um. The accurate pair (gm/ID 12) and its loads (gm/ID 20) sit nearer moderate inversion at L = 10 um, because their mismatch reaches VOUT doubled and because the crossing of the paths then moves less over temperature (below). Mirror ratios are exact multiples of one unit width at one length.

gm2 stands at the tail leg's current, 0.5 x IBIAS, so that the fast path's offset current cannot cut it off (next section). The preamplifier's output P is loaded by MNX, a replica of gm2's finger (2 x 4 um) in a series stack of four, whose current is the part of MP4's that the load MN3, 3 % narrower than the diode MN2, leaves over. gm2 has 17 such fingers, so it mirrors MNX with m = 17 x 4 = 68. The preamplifier's gain is gm_pre / gm_x, and the accurate path adds K = m gm_pre / gm1 = 10 to the fast path's gain. K is a ratio of fingers and of the two pairs' currents and gm/ID, so it holds over IBIAS, temperature and the offset current (8.8 to 11.7 on paper over every condition). Between the preamplifier's pole and the crossing of the two paths the loop holds two integrators, and the phase stays 2 atan(1 / sqrt(1 + K)) from -180 degrees, 33.6 degrees for K = 10. A narrow finger carries another current per micrometre than a wide one at the same VGS: at L = 10 um, mos_tt and 27 degC a 0.3 um NMOS finger carried half that of a 1.2 um one, and a 0.3 um PMOS finger 1.6 to 2.1 times that of a 5.1 um one (ngspice operating points of our own). So MNX and gm2 have fingers of one width, and MNX gets its current from the loads rather than from a narrow copy of the PMOS unit.

gm2 and MNX share their source on MNL, two copies of the leg's NMOS on IBIAS, which can carry twice gm2's current. At rest MNL sits in its linear region and degenerates gm2 and MNX alike, so K stays and the crossing of the paths moves down. The sizer takes MNL's conductance from the EKV model, I_spec / (2 UT) (sqrt(1 + 4 i_r) - 1) with the reverse current i_r = (I_sat - I) / I_spec, and reads I_spec and the slope factor off the table; for MNL at mos_tt, 27 degC and 100 nA it gives 1.42 uS against 1.23 uS from two ngspice operating points (``test_limit_conductance_against_ngspice``), where the weak-inversion form (I_sat - I) / UT gives 1.93 uS. Modelled with the weak-inversion form, MNL was degenerated harder than the sizer saw, and the worst PSRR of the extracted top cell fell to 39.17 dB. Three copies instead of two held that PSRR but took the power-up bench's slow ramp (order 231, 1 ms) to 1326.8 mV on the extracted top cell (mos_sf, 125 degC, 1.8 V, 100 nA), because gm2 then sinks more of PGA while the accurate path comes out of dropout (``signoff run`` of each). Once IBIAS is lost, MNL's gate falls with every mirror's, and gm2 stops sinking PGA while P, held on Cp, is still high. Without it the bleed's current was gone, PG stayed where the loop had left it, and VOUT rose to 2351 mV in the power-up bench's IBIAS-loss case (T6 of the design review).

Limits that a specification does not give take defaults: the window of VOUT is 2.5 % either side of VOUT and the power-up peak 1.1 times VOUT, and the rest are the always-on regulator's. A window that does not contain VOUT, or a power-up peak below it, is refused with the key named. ``size`` prints every limit it holds the design to, whether it was given or taken by default, and beside it the sizer's worst prediction where it makes one: the quiescent current at 125 degC, the loaded and no-load margins, the PSRR at 1 kHz and the output spread. Each of those is held against its limit on paper, and a plan that misses one is passed over, so that ``size`` refuses where no plan holds them all, naming the equation. The other limits are judged by their benches only.

The pass array takes its finger current from the PMOS table at mos_ss, 125 degC, VSG 1.6 V and VSD 0.6 V (117.9 uA), and 2.4 mA needs 22 fingers. The sizer then refuses on paper where the input pairs lack headroom at VIN minimum (VREF + VSG of the pair + VDSsat of the tail, at every corner and the largest IBIAS), where PG would leave the range of its sinks and sources, and where the branches exceed the quiescent-current limit. Each refusal names its equation.

Compensation
------------

The sizer holds a small-signal model of the loop (``sizing/loop_model.py``): PGA, PG, VOUT and P with the transconductances, output conductances and gate capacitances that the tables give at each device's operating point, the mirror poles of both paths, RBRK, Cc, Cp and the load. It breaks the model at RBRK with the loop bench's two injections, at FB for the report, and drives VIN for the PSRR, at every corner, temperature, VIN, IBIAS and load capacitance of the specification and at each load.

It tries the plans of fast-path current and bleed in the order of their quiescent current (2 x IBIAS and a bleed of 16, 20 or 24 x IBIAS, then 4 x IBIAS). For each, and for each crossing of the paths wz = gm_pre gm2 / (Cp gm1) at 1/2 to 1/8 of the unity-gain frequency beta gm1 / Cc, it finds the least Cc, in steps of 0.25 pF, whose margins hold everywhere, and Cp from wz. Of those crossings it takes the one with the best PSRR (F4). The loaded margin must clear its limit by 8 degrees and the phase dip its goal by 6 degrees, because the model read 4 to 6 degrees more margin than ngspice at -40 degC. The margin with no load, a stretch row that the model now reads within a degree of ngspice, keeps 6 degrees; 8 cost the binding PSRR 1.7 dB at its worst corner. The PSRR must clear its limit by 4 dB on paper, because at its worst corner (mos_ss, 125 degC, 1.8 V, 100 nA, 10 pF) the model reads it 1.7 dB above the schematic, and the extraction takes another 1.8 dB (45.2, 43.5 and 41.7 dB for the reference design), so the row keeps 1.7 dB rather than 2. The loaded margin and the dip must also hold, with the same room, with the offset current at PGA 3 sigma either way (next section). The first plan that holds everything wins, and where none does the sizer refuses, naming the output pole, the phase dip, the trade between margin and PSRR, or the cut-off of gm2 or MNX.

For the reference specification the bleed of 20 x IBIAS holds it with Cc = 3.25 pF and Cp = 1.95 pF, the crossing of the paths at a sixth of the unity-gain frequency.

Under mismatch
--------------

At DC the output currents of the two paths cancel on PGA. The fast path's offset current, the errors of its pair and of its three mirrors (each gm sqrt(2) sigma(VT)), lands on PGA, and gm2 takes it up. The sizer predicts its sigma from the kit's mismatch coefficients and the devices' areas, with MP5's error against the leg and gm2's against MNX, and solves the loop with the offset current at +3 and -3 sigma: gm2's current moves, MNX's with it, and so does the crossing, while K stays. ``size`` refuses a plan where gm2 or MNX would cut off at -3 sigma (I2 - 3 sigma <= 0), naming the equation and the condition.

For the reference specification the offset current is 12.2 nA at -40 degC, 1.8 V and 100 nA, and 23.2 nA at -40 degC, 3.6 V and 250 nA, against gm2's 50 and 125 nA. Within 3 sigma K stays between 8.3 and 11.4, and the crossing of the paths, 0.128 to 0.165 of the unity-gain frequency at the nominal point, moves to between 0.068 and 0.138 of it, less than gm2's current does, because MNL degenerates gm2 harder as its current rises. The loaded margin keeps 65.5 degrees, the margin with no load 51.5 and the dip 30.4 degrees on paper. Thirty fixed-seed samples of the schematic at -40 degC, 1.8 V, 100 nA and 1 mA gave a sigma of 12.08 nA for the current that gm2 takes up against 11.90 nA predicted, and 12.66 nA for m times MNX's current against 12.15 nA (``tests/test_mismatch.py``). In the nominal operating point at 27 degC MNX carried 1.179 nA against gm2's 80.33 nA / 68 = 1.181 nA.

In the first design gm2 stood at IBIAS / 51 and the preamplifier's gain rested on output conductances. In single samples gm2 ran at up to ten times its current or cut off, and the loaded margin fell to 43.3 degrees (G4). With the design above, ``signoff sim signoff/aon.toml loop --schematic`` with 30 samples at mos_tt, -40 degC and 100 pF gave:

.. list-table::
   :header-rows: 1

   * - condition
     - loaded margin, nominal and least of 30
     - no-load margin, nominal and least
     - phase dip, nominal and least
   * - 3.6 V, 250 nA
     - 64.9 and 64.5 deg
     - 51.0 and 50.4 deg
     - 34.7 and 33.5 deg
   * - 1.8 V, 100 nA
     - 72.6 and 72.1 deg
     - 54.6 and 54.0 deg
     - 33.2 and 31.5 deg

Output spread and the IBIAS window
----------------------------------

The sizer predicts the spread of VOUT from the kit's mismatch (sigma of VT = 4.5 mV um / sqrt(W L) for the PMOS and 7 mV um for the NMOS): the accurate pair and its loads, weighed by gm/ID, give 3.0 mV at the input and 6.0 mV at VOUT, the fast path's offset is divided by 1 + K, and the divider adds 2.2 mV. That is 19.3 mV at 3 sigma. The mc bench (``signoff sim signoff/aon.toml mc --schematic``, 30 fixed-seed samples at mos_tt, both temperatures, VIN and IBIAS ends) gave a sigma of 4.55 to 4.91 mV and a band of 3 sigma about the mean from 12.9 mV below to 16.6 mV above 1.2 V, worst at 125 degC and 100 nA (``signoff run`` of the design with its fingers split for the layout). Before the power-up hold joined the bias cell the same bench gave 5.36 to 5.88 mV and a band from 16.0 mV below to 19.3 mV above, and with the hold but before the split 4.11 to 4.51 mV. The hold's devices and the dummies take draws of their own, and a device split in two fingers takes two, so the 30 samples are other samples each time. That is our reading of the change and it was not run apart; the sizer's prediction did not move. The row's statistic judges both edges of that band, so the bench prints the departure from 1.2 V and ``signoff/aon.toml`` adds a row for the lower edge.

The predictions hold every row for IBIAS from 84 to 310 nA. Below, the PSRR at mos_ss, 125 degC, 1.8 V and 2 mA falls under 40 dB; above, the quiescent current at 125 degC passes 10 uA.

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
     - 0.5 + 0.5 + 0.5
     - 0.15
     - 0.38
   * - hold, released: MNG and the leakage of the off devices
     - 0.0097
     - 0.001
     - 0.004
   * - divider
     - 
     - 1.00
     - 1.00
   * - total
     - 
     - 3.75
     - 7.88

DC figures on the schematic
---------------------------

``signoff run signoff/aon.toml`` ran dc, line and load at every corner, temperature, VIN and IBIAS end of the lock on the schematic netlist of the design that this page describes, with the fingers split for the layout.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - schematic, over 40 runs (line: 20)
   * - quiescent current
     - at most 10 uA
     - 3.63 to 8.25 uA, worst at mos_ff, 125 degC, 3.6 V, 250 nA
   * - output voltage at 1 mA
     - 1170 to 1230 mV
     - 1199.5 to 1199.7 mV
   * - line regulation
     - at most 10 mV
     - 0.004 to 0.079 mV
   * - load regulation
     - at most 15 mV
     - 0.13 to 0.50 mV

The dc bench also reaches VOUT at 1 mA by a DC sweep of the load from 10 uA and of VIN from 1.8 V, and its post script fails the run where either lands more than 1 mV from the operating point (F7); every run agreed to the 10 uV that the deck prints. The load bench prints PG at 10 uA and at 2 mA (the dc bench did before the top cell: signoff probes only the top cell's labelled nets on a layout fault, and the dc bench runs on the divider's). PG reached about 2.87 V at mos_ss, -40 degC, 3.6 V and 10 uA, 3.20 V at mos_ff, 125 degC, 3.6 V and 10 uA, and 0.355 V at mos_ss, 125 degC, 1.8 V and 2 mA, with VOUT within 0.7 mV of 1.2 V in each (``test_pass_gate_reaches_its_level``). The sizer predicts PG between 0.356 and 3.217 V over the corners.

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
     - 0.15 / 0.38 uA
     - 0.15 / 0.37 uA
   * - whole regulator
     - 3.75 / 7.88 uA
     - 3.77 / 7.92 uA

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
     - 63.0 to 80.7 deg
     - mos_fs, -40 degC, 3.6 V, 250 nA, 100 pF, 10 uA
     - 67.3 deg, same condition
   * - phase margin, no load
     - at least 45 deg (stretch)
     - 49.8 to 78.1 deg
     - mos_fs, -40 degC, 3.6 V, 250 nA, 100 pF
     - 53.9 deg (mos_ff, -40 degC)
   * - phase_dip
     - at least 20 deg (goal)
     - 21.6 to 30.3 deg
     - mos_ss, -40 degC, 1.8 V, 100 nA, 100 pF
     - 31.4 deg (mos_ff, 125 degC)
   * - PSRR at 1 kHz
     - at least 40 dB
     - 45.1 to 64.8 dB
     - mos_ff, 125 degC, 3.6 V, 100 nA, 100 pF, 10 uA
     - 42.6 dB (mos_ss, 125 degC, 1.8 V, 2 mA)

At FB (``loopfb``, ``loopfb_fast`` and ``loopfb_accurate`` at mos_tt, 27 degC, 1.8 V, 158.1 nA, 100 pF and 1 mA) the schematic and the sizer gave, before and after the pairs, the loads and the mirrors were split in two fingers for the layout (``test_loop_at_fb_against_ngspice``, which runs the three benches):

.. list-table::
   :header-rows: 1

   * - loop
     - DC loop gain, simulated before / after the split / predicted
     - unity-gain frequency, simulated before / after / predicted
   * - whole regulator
     - 98.7 / 96.8 / 94.5 dB
     - 71.1 / 71.6 / 69.7 kHz
   * - fast path alone (P held)
     - 73.5 / 71.8 / 74.9 dB
     - 69.1 / 69.3 / 69.0 kHz
   * - accurate path alone (the fast path's input held)
     - 98.2 / 92.5 / 93.5 dB
     - 34.0 / 28.1 / 24.7 kHz

Split in two, each finger of the loads and pairs is half as wide, and the kit's model gives the narrower fingers less gain; the sizer reads one table of 5 um wide devices and does not see it. After the split the accurate path's gain and unity-gain frequency lie within 20 % of the paper, the fast path's gain is 1.42 times too high on paper and the whole regulator's 0.76 times too low; those two stand in ``signoff/pending``. ``test_loop_at_fb_against_ngspice`` repeats the comparison on every test run and fails outright at a factor of 2.

Layout of the amplifiers and the bias cell
------------------------------------------

``layout/rows.py`` draws ``fast_path``, ``accurate_path`` and the transistors of ``bias`` from ``design.json`` and a plan in ``layout/plans.py`` that lists each row's fingers from west to east. The plans take their counts from ``design.json``, so a bleed of 16 x IBIAS is drawn as eight fingers of MN2 on each side of MN0 and MN1, and a fast-path tail of 4 x IBIAS as two fingers of MP1 on each side of the PMOS mirror. A plan that would draw a finger that ``design.json`` does not give, or leave one out, is refused with the cell named. Every finger is an SG13_dev PCell with one gate, all in one orientation (source strip on the west), so that the plan can interleave the fingers of a pair or a mirror; a device of ng fingers in the netlist is ng fingers in the plan, and a stack (MNG, MNH) is its pieces in series through their own nets, as the netlist writes them. The NMOS row stands on a ptap1 strip 1 um wide, the PMOS fingers in one N-well for each bulk net with an ntap1 strip 1 um wide, and ThickGateOx covers each row. Between the rows a channel holds one Metal3 track for each net; each terminal drops to its track on Metal2, the drops of the NMOS row from below and those of the wells from above, and the wells' row shifts in steps of 0.25 um until no two drops collide. Nets of the NMOS row lie low in the channel and those of the wells high. The ports leave on their tracks at the west edge, on Metal3, where the top cell meets them on its track grid (Metal2 vertical, Metal3 horizontal).

.. list-table::
   :header-rows: 1

   * - cell
     - NMOS row
     - wells
     - size (um), area (um2)
   * - fast_path
     - dummy, MN1 MN3 MN3 MN1, MN2 MN4 MN4 MN2, dummy: both mirrors interleaved about their centres
     - VIN: dummy, MP1, MP4 MP5 MP5 MP4, MP1, dummy; CS: dummy, MP2 MP3 MP3 MP2, dummy (the input pair, common-centroid)
     - 111.29 x 20.42, 2272
   * - accurate_path
     - dummy, MN1, MN2 MN3 MN3 MN2 (the loads, common-centroid), MN4, dummy
     - VIN: dummy, MP2 MP1 MP2, MP5, dummy (the tail about its leg); CS: dummy, MP3 MP4 MP4 MP3, dummy (the input pair, common-centroid)
     - 121.53 x 25.32, 3077
   * - bias
     - dummy, half the bleed's fingers of MN2 (ten for 20 x IBIAS), MN0 MN1, the other half, dummy (the IBIAS mirror amid the bleed), then the hold's NMOS in a line
     - VIN: dummy, MPSS MP0, dummy, the hold's PMOS, MPT2 MPT1 MPT2
     - 460.07 x 78.91, 36304
   * - cap_cp
     - 
     - 
     - 20.6 x 23.74, 489

The sizer draws the pairs, the loads and the mirrors of both amplifiers in two fingers each for this (``sizing/dual_ea.py``), and every row of a mirror or a pair ends in dummies of its neighbours' finger, held off on VSS, VIN or CS; the dummies are devices of the netlist too (MDN, MDP, MDC), so that LVS and the Monte Carlo see what is drawn. Two copies are drawn side by side rather than about a centre, with their reasons: MPSS, a single finger of a tenth of MP0's width, sets only the rate of the bypass's ramp, and the fast path's MP1 has one finger on each side of the PMOS mirror rather than interleaved with it, since its two fingers carry the same net. The hold's logic, switches and stacks carry no matched current and stand in a line.

East of the wells and above the channel, ``bias`` holds RSS as 32 rhigh segments of 0.5 x 48.2 um in a serpentine between two ptap1 ties, and CSS, CT, CVG and CSI as one cap_cmim each; the bottom plates reach the channel through a Metal5 tab and a stack of vias, the top plates on TopMetal1 through TopVia1 onto a Metal5 island. The long NMOS row of the bleed (20 fingers at L = 10 um) sets the cell's width. In ``signoff run signoff/aon.toml`` every drawn cell passes drc, lvs and lef.

Layout of the divider
---------------------

``fb_divider`` stands its units in one row of rhigh PCells at a pitch of the unit's width and 1 um, with a dummy tied to VSS at each end and a ptap1 tie beyond it. Each string runs west to east in a serpentine, its joints alternating above and below the units, and the top string's jumpers lie on the first Metal2 level on either side while the bottom string's lie on the second, so the two strings cross only on different levels. The strings need an even count each, so that both ends of a string lie on the lower edge, where TOP, VSS and FB leave. The first two units are the first of each string (TOP and VSS) and the last two are the last of each (FB), so no jumper passes a port.

Equal strings alternate, A B A B, as in the always-on design (12 + 12 units), and their centroids lie one pitch apart. Unequal strings are mirrored about the centre of the row, which puts both centroids on it. For VOUT 1.0 V from VREF 0.6 V the sizer gives 8 + 12 units, drawn as

    A B B A B A B B A B | B A B B A B A B B A

between the dummies. ``layout/plans.py`` refuses a string of an odd count or of fewer than two units, naming the cell, and ``size`` refuses such a design on paper with the same words, as it does a rows cell whose plan would not draw every finger once. The sizer's divider always doubles its least split, so it does not give an odd string.

The top cell
------------

``ldo_aon`` stands its circuits in one column east of a bus of Metal2 verticals, one for each net (``draw_top`` in ``layout/build.py``): from the bottom, bias, fast_path, accurate_path, pass_pmos and fb_divider, with gaps of 8 um. The rows cells' Metal3 ports run west to their buses and land on them by Via2. The pass array's source and drain leave up and down into the gaps on Metal2 and run west on Metal3 straps to the VIN and VOUT buses (2 um wide, like VSS's); its well tie joins the source strap, and its gate runs west to PG's bus. The sizer sizes the straps from the largest load by the rule that the pass array follows, 2 mA/um on Metal3 (SG13G2 Process Specification, section 2.15), and never narrower than the buses: 2 um for 2 mA, where 1 um would carry it, and 2.5 um for 5 mA. Rows of Via2 at a pitch of 1 um across the strap's width and 0.6 um along the pass array land it on the Metal2 below, and the generator refuses a strap with fewer Via2 than the load needs at 0.4 mA each (the Via1 figure, which we take for Via2's cut of the same size): 5 for 2 mA and 13 for 5 mA, against 52 (VOUT) and 60 (VIN) drawn for 2 mA and 136 and 142 for 5 mA. The divider's ports drop into the gap under it and run west. RBRK, turned across the bus, lands its two pads on the buses of PGA and PG in the gap under the pass array. VIN and VOUT are labelled on their straps beside the pass array, VSS, VREF and IBIAS at the lower ends of their buses, all on metal in the top cell.

Cc, Cp and the output capacitor lie over the bias cell, whose rows, RSS and hold use no metal above Metal3; MIM needs only Metal5 and TopMetal1 clear, and the kit's deck has no rule against devices under it. The generator places them from the cells' real sizes (``capacitors`` in ``layout/build.py``). It keeps clear the box of the bias cell's own capacitors, read from its Metal4 to TopMetal1, and takes the capacitors west to east, each in the next spot where it fits with 7.64 um between neighbours (TM1.b and 6 um), over the bias cell or past its east end. Cc takes the west end; Cp and the output capacitor stand east of the bias cell's capacitors, so that the lane of Cp's top plate P, a high-impedance node like PG, runs well above that of Cc. Each bottom plate (VOUT for Cc, VSS for the others) runs west on Metal5 to a stack of vias onto its bus, below every capacitor west of it, so the capacitors' feet step down by 3 um from west to east, from 14 um above the cell's foot; a capacitor east of the bias cell's own passes 1.5 um or more below their Metal5. Each top plate rises on TopMetal1 to a lane of its own and runs west to TopVia1 and a Metal5 island over its bus, and steps down the same stack. A lane lies 2.04 um (TM1.b and 0.4 um) above all TopMetal1 west of it, the bias cell's own included where it passes them, so the lanes step up from west to east, and the fast path stands at least 3 um above the highest lane. The bottom plates face the circuits, so the high-impedance top plates (PG for Cc, P for Cp) see the rows only through them. A stack onto a bus may not meet another net's Metal3 stub that crosses it or lie within 0.8 um of its own stub's via; the generator moves a foot down, or a lane up, in steps of 0.5 um until it is clear.

In the always-on design Cc lies over the west end of the rows and the PMOS row, and Cp and the output capacitor over the east end of the rows; the larger Cc of 5 pF of two sizes in the next section takes more of the west, and a taller bias cell lifts the lanes that pass its capacitors. A first placement put every capacitor in the first spot where it fitted, which set Cp beside Cc with P's lane 2 um above PG's. On the extracted top cell P then carried 43.9 fF of wiring against 78.3 fF in the landed layout and coupled 5.2 fF to PG against 3.1 fF, the crossing of the paths moved up, and the phase dip fell from 19.93 to 18.55 deg and the loaded margin from 62.75 to 62.28 deg at worst (``signoff run`` of that tree against the same of the landed one). With Cp east again P carries 76.1 fF and couples 2.1 fF to PG (``signoff extract``). The sizer does not count P's wiring in Cp.

The divider's top meets the VOUT bus a few micrometres from the VOUT strap and pin, and the load current runs from the pass array's drain along the strap to the pin without passing the bus where the divider senses. The top cell is 482.6 x 215.6 um, 104041 um2 against the area row's 40000 um2 (stretch); the column of the first layout, with the capacitors beside the circuits, was 482.6 x 390.0 um (188180 um2). The bias cell's width (460 um, set by the bleed's row of 20 fingers at L = 10 um) and the column of narrow cells above it set the rest; setting the amplifiers, the pass array and the divider side by side over a channel is the next step for the area.

Every N+ area outside a well lies within 20 um of a substrate tie in every drawn cell and in the top cell (``test_every_nplus_within_20um_of_a_substrate_tie``, ``layout/ties.py``); the kit's deck bounds only the way from P+ in a well to its well tie (LU.a), so this check of ours stands in for the other, with cases 0.1 um inside and past the reach.

Other sizes
-----------

Five specifications in ``tests/cases/sizes/`` change the always-on one where the generator must follow the design, and ``make signoff-sizes`` sizes and draws each into ``build/sizes/`` and runs ``signoff run signoff/aon.toml --only drc,lvs,lef`` on it, with the design folder and the run's name as variables of the configuration. CI runs it beside the sign-off of the always-on design. The first four broke the generator before it followed ``design.json``, and the fifth was drawn with straps too narrow for its load (G1 of the design review). Their benches are not run yet, and the substrate-tie check of ``layout/ties.py`` runs on the always-on design only.

.. list-table::
   :header-rows: 1

   * - size
     - change against ``specs/aon_1v2.toml``
     - what the generator must follow
     - top cell (um)
   * - vout_1v0
     - VOUT 1.0 V, its window and power-up peak with it
     - a divider of 8 + 12 units, 20 pass fingers, Cc 4.0 pF
     - 492.665 x 213.16
   * - bleed_16
     - load 10 uA to 1 mA into 10 to 50 pF
     - a bleed of 16 x IBIAS, 12 pass fingers
     - 478.345 x 213.16
   * - cc_large
     - IBIAS 200 to 500 nA, Iq limit 20 uA
     - Cc 5.25 pF and Cp 3.36 pF, a bleed of 16 x IBIAS, a bias cell 83.34 um tall
     - 503.565 x 226.78
   * - bias_tall
     - IBIAS 120 to 300 nA, Iq limit 20 uA
     - a bias cell 79.79 um tall (0.88 um taller), Cc 4.5 pF
     - 498.095 x 215.87
   * - load_5ma
     - load 10 uA to 5 mA
     - 52 pass fingers and straps 2.5 um wide
     - 485.915 x 213.66

Each is clean in DRC, LVS and LEF (``make signoff-sizes`` on this tree). A size that is not clean stays in ``signoff/pending`` under ``aon-SIZE`` with its error.

Figures on the extracted top cell
---------------------------------

``signoff run signoff/aon.toml`` extracts ``ldo_aon`` with wire resistance (``parasitics = "rc"``) and runs every bench on that netlist at every corner and ``at`` combination of the lock, the mismatch rows at 30 samples. Against the schematic of the same design (``signoff sim signoff/aon.toml BENCH --schematic`` for each bench), the extracted column is the ``signoff run`` of the design with gm2 at the leg's current and its limit MNL (G4, T6):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - schematic, worst
     - extracted, worst (where)
   * - quiescent current
     - at most 10 uA
     - 8.25 uA
     - 8.25 uA (mos_ff, 125 degC, 3.6 V, 250 nA)
   * - output voltage at 1 mA
     - 1170 to 1230 mV
     - 1200.6 to 1201.5 mV
     - 1200.5 to 1201.5 mV
   * - line regulation
     - at most 10 mV
     - 0.43 mV
     - 0.44 mV (mos_ss, -40 degC, 250 nA)
   * - load regulation
     - at most 15 mV
     - 0.77 mV
     - 0.78 mV (mos_ss, 125 degC, 1.8 V, 250 nA)
   * - phase margin
     - at least 45 deg
     - 64.7 deg
     - 63.7 deg (mos_ff, -40 degC, 3.6 V, 250 nA, 100 pF)
   * - phase margin in 30 mismatch samples
     - at least 45 deg
     - 64.5 deg
     - 63.2 deg (mos_tt, -40 degC, 3.6 V, 250 nA, 100 pF, sample 9)
   * - PSRR at 1 kHz
     - at least 40 dB
     - 43.5 dB
     - 41.7 dB (mos_ss, 125 degC, 1.8 V, 100 nA, 10 pF)
   * - peak output at power-up
     - at most 1320 mV
     - 1300.5 mV (mos_ff, 125 degC, 1.8 V, 100 nA)
     - 1264.3 mV (mos_ss, 125 degC, 1.8 V, 250 nA)
   * - output spread, 3 sigma band about the mean
     - within 30 mV of 1.2 V
     - +15.8 / -14.8 mV
     - +18.3 / -17.9 mV (mos_tt, 125 degC, 250 nA)
   * - phase margin with no load (stretch)
     - at least 45 deg
     - 50.8 deg
     - 49.8 deg (mos_ff, -40 degC, 3.6 V, 250 nA, 100 pF)
   * - the same in 30 mismatch samples (stretch)
     - at least 45 deg
     - 50.4 deg
     - 49.1 deg (mos_tt, -40 degC, 3.6 V, 250 nA, 100 pF, sample 9)
   * - phase dip (goal)
     - at least 20 deg
     - 32.1 deg
     - 32.1 deg (mos_sf, 125 degC, 1.8 V, 100 nA, 100 pF)
   * - undershoot (stretch)
     - at most 200 mV
     - 591.5 mV
     - 608.1 mV (mos_ss, 125 degC, 1.8 V), missed
   * - overshoot (stretch)
     - at most 120 mV
     - 548.6 mV
     - 567.5 mV (mos_ss, 125 degC, 3.6 V), missed
   * - line transient (stretch)
     - at most 120 mV
     - 1200.7 mV
     - 1312.4 mV (mos_ss, 125 degC), missed
   * - area (stretch)
     - at most 40000 um2
     - 
     - 103023 um2, missed

The parasitics cost 1.0 degree of margin, 1.8 dB of PSRR and nothing of the phase dip. The PSRR keeps 1.7 dB above its limit at its worst corner, less than the 2 dB we aim for. Before G4's repair it was 44.2 dB at its worst, and the repair costs it the accurate path's gain at 1 kHz at mos_ss, 125 degC and 100 nA, where MNL's degeneration lowers the crossing of the paths most. The power-up peak reads higher on the schematic than on the extracted netlist here (1300.5 against 1264.3 mV, both in the slow ramp of order 231); that is our reading of two runs, and the cause was not traced. The kit draws each device's mismatch in the order the extracted netlist lists its devices, and Magic's order changes whenever a device or a capacitor moves, so the Monte Carlo's 30 samples are other draws after any such change. The band about 1.2 V was +20.4 / -15.1 mV before G4's repair and +18.3 / -17.9 mV now. The step responses grew by 17 to 112 mV on extraction, and the line transient by 375 mV against the design before the repair; they miss their stretch rows on the schematic already.

The four planted faults of the top cell are run on it (``[[fault]]`` in ``signoff/aon.toml``, each patch changing the netlist writer and the layout alike): with Cc left out the margin fell to -105.1 deg (``cc_removed``); with the accurate path's tail quadrupled it fell to 29.7 deg before G4's repair and keeps 71.8 deg since, because K and MNL's limit do not follow the leg (``tail_quadrupled_pm``, now a listed miss), VOUT falls to about 1.06 V because gm2's limit MNL does not follow the leg either (``tail_quadrupled_vout``; 1055 to 1079 mV from ``signoff sim signoff/aon.toml dc --schematic`` at three corners, on a copy of the netlists with the leg four times as wide), and the quiescent current stays within its limit at 9.00 uA (``tail_quadrupled_iq``, a listed miss, R4); the divider tap shorted to VOUT in the layout brought VOUT to 599.8 mV (``divider_tap_short_vout``) and fails LVS of the divider (``divider_tap_short``); and the cut spacing of the output capacitor's MIM fails MIM.b in the cell and in the top cell (``cap_out_spacing`` and ``cap_out_spacing_top``).

Power-up hold
-------------

While IBIAS or VREF is absent nothing drives PG, and the pass device lifts VOUT towards VIN (SR1); with the bias present, a fast VIN edge outruns the amplifiers (F6, R2) and a slow one leaves them in dropout until VIN passes the target (F8). The bias cell therefore holds a circuit that works from VIN alone (``sizing/hold.py``, sized by ``suwldosizer size`` and written into ``design.json`` with the bias cell's devices):

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - what it does
   * - IBIAS and VREF sense
     - MNS (IBIAS / 10, L = 10 um) and MNV (gate on VREF) in series pull SI low against the leaker MPL (10 / 0.45 um, held off); CSI (50 fF) from VIN
     - SI stays high while IBIAS or VREF is absent; on a VIN ramp CSI and the leaker's junction lift it, and the leaker's leakage holds it on a slow ramp
   * - headroom gate
     - MPG (0.3 / 10 um, gate on VREF) against MNG, IBIAS / 104 in a stack of 7 pieces of 10 um; MNH (IBIAS / 30) adds to MNG while held
     - G rises once VIN exceeds VREF by MPG's threshold at MNG's current, 1.04 to 1.41 V over the corners on paper, a little higher while held
   * - logic
     - two inverters and a NAND of 0.3 / 0.45 um devices
     - HOLD = SI or not G, with no current at rest
   * - pull-up
     - MPU (0.5 / 0.45 um) from VIN onto PGA, gate on HOLDB
     - holds PG at VIN while HOLD is set
   * - soft start
     - RSS (rhigh, 32 pieces of 0.5 x 48.2 um, 5.0 Mohm) and CSS (2.5 pF) from VREF to VREFS; MNRD empties CSS while held; MNB (1 / 1 um) bypasses RSS once VG has ramped on MPSS (IBIAS / 10 from PB) into CVG (1 pF); MNSD empties CVG while held
     - both amplifiers take VREFS, which rises from 0 with 12.5 us after release; 72 to 180 us later the bypass closes, so that VREFS sees a few kilohms and not RSS
   * - edge tracker
     - CT (Cc / 2 = 1.75 pF) into the diode MPT1 (0.3 / 1 um), mirrored twice by MPT2 into PGA
     - on a rising VIN edge PGA gets about Cc dVIN/dt, so PG keeps up with VIN in proportion to the slope (R2); at rest the diode carries only leakage
   * - DC paths (F7)
     - every net of the cell reaches a drain, a source or a resistor
     - ``test_every_node_of_the_bias_cell_has_a_dc_path``

Released, the hold draws MNG's copy (1.0 to 2.4 nA) and the leakage of its off devices. The sizer refuses a release threshold within 0.1 V of the least VIN. It predicts 3.4 nA at most; the blocks bench's sum of the hold's currents at mos_ff, 125 degC, 3.6 V gave the figure in ``test_hold_released_current_at_mos_ff_125``, which holds it against 10 nA at both IBIAS ends.

The soft start here is shorter and far smaller than the feasibility study's 2.6 Mohm and 40 pF (F9). The study needed the large capacitor because VIN couples into a high-impedance VREFS through the input pairs; the bypass MNB takes RSS out of the path once the soft start is over, so the filter no longer sets the PSRR, and the headroom gate keeps the hold set until the amplifiers can follow. The soft start's parts take RSS (771 um2 of rhigh body) and CSS and CVG (2330 um2 of MIM, which may lie over the circuits), against the area row's 40000 um2.

Power-up and transients on the schematic
----------------------------------------

``signoff sim signoff/aon.toml powerup --schematic`` ran the short form (19 transients) at every corner, temperature, VIN end and IBIAS end of ``powerup_peak``, 760 transients in all, on the tree that added the hold. VOUT peaked at 1220.9 to 1250.7 mV against 1320 mV; with the fingers split for the layout, ``signoff run`` gave 1220.7 to 1250.5 mV, worst in the same case. The figures below, up to the step bench, are those of the tree that added the hold. The worst case was IBIAS lost for 100 us at mos_ss, 125 degC, 1.8 V and 250 nA; of the arrivals in order, IBIAS, VREF and then VIN on a 30 us ramp gave the most, 1247.0 mV at mos_ff, 125 degC, 3.6 V and 100 nA. The same run on a copy whose netlist writer leaves the hold out (``tests/cases/hold_removed.patch``, a deliberate test bug) gave 1520.7 to 3261.1 mV, worst with VREF, VIN and then IBIAS on a 10 us ramp at mos_ff, 125 degC, 3.6 V and 100 nA.

The long form (``make powerup-long``, 84 transients at each of the same 40 conditions) runs on the schematic netlists, and its figures are the schematic's. It adds 10 uA of load, 10 pF, and VIN dipping to 1.0 V for 50 us with 1 us and 10 us edges. Its worst was 1286.1 mV, after the dip with 10 us edges at mos_fs, -40 degC, 1.8 V, 250 nA, no load and 100 pF; without the dip the worst stayed at 1250.7 mV. On the extracted top cell the same dip fails at IBIAS 100 nA. There only MNG's copy of IBIAS pulls G down, against G's wiring capacitance, so the hold does not set within the 50 us; meanwhile the loop, in dropout, drives PG low, and VOUT passes 1.32 V when VIN returns, until the amplifiers slew PG back. No row of the specification covers a VIN below 1.8 V, and the short form that sign-off runs has no dip.

In the 100 us loss of IBIAS the hold set only at mos_ff and 125 degC, 77 to 100 us after the loss; elsewhere the mirrors' currents decay as 1 / t, the loop keeps regulating, and VOUT rose by 22 to 51 mV. With IBIAS gone for good the hold set at 0.18 to 0.32 ms at 125 degC, and not within 20 ms at 27 and -40 degC, where VOUT stayed between 1187 and 1239 mV. That is the miss H1 of the design review (``suwldosizer:hold:ibias_loss``).

Released, the hold drew 0.46 to 4.28 nA over the five corners, three temperatures and both ends of VIN and IBIAS (blocks bench, sum of its devices' currents from VIN and of VREF's current), worst at mos_ff, 125 degC, 3.6 V and 250 nA, against 3.41 nA predicted. Against the same regulator without the hold (the patched copy), the phase margin moved by 0.60 deg and the PSRR at 1 kHz by 0.39 dB at most, at mos_tt 27 degC and mos_ff 125 degC over both VIN ends, both IBIAS ends and both load capacitors.

The ``step`` bench runs at IBIAS 100 nA, since the stretch rows name none. Over the corners and temperatures (``signoff run`` of the design with its fingers split for the layout) VOUT moved 362 to 817 mV while VIN stepped from 1.8 to 3.6 V and back with 10 us edges at 1 mA, fell 408 to 590 mV on a step from 10 uA to 1 mA and rose 389 to 548 mV on the release, all into 100 pF. The three stretch rows are missed on the schematic; at 1 mA into 110 pF an error of one percent in the pass current moves VOUT by 90 mV/us, and at 100 nA the amplifiers follow only slowly. The edge tracker serves the rising VIN edge only.

