# suwldosizer

suwldosizer sizes a capless low-dropout regulator for always-on domains on IHP SG13G2, writes its SPICE netlist, GDS and LEF from one sized design, and signs it off. The regulator follows the dual error-amplifier idea of *A Design of Wide-Bandwidth LDO Regulator with High Robustness ESD Protection Circuit* (Cho and Koo): a fast path with low gain and a wide band, and an accurate path with high gain and a narrow band, both driving the pass gate. It regulates 1.2 V from 1.8 to 3.6 V at up to 2 mA.

Today the gm/ID tables of the kit's hv devices, the specification file, the dual-amplifier sizer and the regulator's schematic netlist are built, with the DC, loop, power-up and step benches. The bias cell holds a power-up hold that keeps VOUT within its 1.32 V rating while VIN, IBIAS and VREF arrive in any order from 0 V. It does not cover a dip of VIN that stays above 0 V: on the extracted top cell VOUT can pass 1.32 V when VIN returns. Every cell is drawn (the power stage, Cp, the two amplifiers, the bias cell with its hold, and the top cell), each clean in DRC and LVS, and the rows are signed off on the netlist extracted from the top cell. The layout follows the sized design, and five other sizes are drawn and held clean in DRC, LVS and LEF on every CI run. Everything else stands in `signoff/pending`.

## Running it

On a fresh machine, from the repository's root:

    make setup tables emit signoff   # install, sweep the tables, size and draw the cells, sign them off
    make test                        # the tests

`make setup` installs the package and its Python dependencies (NumPy, Matplotlib, the `klayout` module, pytest and pytest-xdist) with pip. The machine must also have ngspice, KLayout, Magic, Netgen, GNU patch and `signoff` on its PATH, and `PDK_ROOT` must hold `ihp-sg13g2`. Every Python package that the project uses is served by PyPI, so none was replaced.

`signoff` is the project's sign-off tool and a tool this project needs. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and the design is not signed off then.

## Flow

    suwldosizer tables --kit ihp-sg13g2 --devices sg13_hv_nmos,sg13_hv_pmos --out build/gmid --plot
    suwldosizer size specs/aon_1v2.toml --topology dual-ea --out build/aon
    suwldosizer emit build/aon --spice --gds --lef
    signoff run signoff/aon.toml
    make -j 5 signoff-sizes          # the sizes of tests/cases/sizes/, drawn and checked in DRC, LVS and LEF
    signoff sim signoff/aon.toml dc --schematic
    signoff sim signoff/aon.toml loop --schematic
    signoff sim signoff/aon.toml powerup --schematic
    make powerup-long                # the power-up bench's long form, outside CI (about 20 min on 8 cores)

The same flow runs from Python:

    from suwldosizer import LdoSpec, size_dual_ea
    d = size_dual_ea(LdoSpec(vin=(1.8, 3.6), vout=1.2, iload=(10e-6, 2e-3), cload=(10e-12, 100e-12)))
    d.write_spice()

`tables` sweeps both hv devices over VGS, VDS, VSB and L at the five mos corners and three temperatures, and writes `build/gmid/DEVICE.npz` and, with `--plot`, a sheet of gm/ID curves `build/gmid/DEVICE.png`. `make tables` takes about 40 s on 8 cores. The documentation's page "gm/ID tables" gives the grid, the reason for it and the lookup.

`size` reads the specification (VIN, VOUT, load and load-capacitance ranges, VREF, IBIAS, the limits of the specification table and an optional `body_bias`), sizes every device from the tables, prints the limits it holds the design to, each branch current and the predicted figures, and refuses on paper what it cannot meet, naming the equation. A limit that is not given takes its default: VOUT within 2.5 % and a power-up peak of 1.1 times VOUT, the rest the always-on regulator's. `--vin`, `--vout`, `--iload` and `--vref` replace the file's values for a quick study. The page "The regulator" describes the circuit and its figures.

Values, in the file and on the command line, are SPICE numbers with at most one scale suffix and, if wanted, the unit, so `2m`, `2mA`, `2e-3` and `2000u` are the same load. Anything else is refused with the key or option named, and `M` is refused as ambiguous (SPICE reads it as milli), so write `m` or `meg`. `size` refuses a load whose pass array alone would exceed the 0.04 mm² of the specification's area row.

`size` writes `build/aon/design.json`, and every later step reads that file and nothing else. `emit --spice` writes one subcircuit per cell, and `ldo_aon.spice` places them. `emit --gds` runs `src/suwldosizer/layout/build.py` under `klayout -zz` with the kit's SG13_dev PCells, from plans that follow `design.json` (`layout/plans.py`). It writes every cell's GDS or none: a cell that cannot be drawn is named, and no GDS or LEF of that run is left. `emit --lef` reads each GDS and writes its abstract. The netlist writer and the layout generator share no code, so LVS compares two independent views.

`make signoff-sizes` sizes each specification of `tests/cases/sizes/` into `build/sizes/SIZE`, draws it, and runs `signoff run signoff/aon.toml --only drc,lvs,lef -D design=build/sizes/SIZE -D size=-SIZE` on it, leaving the report in `build/sizes/SIZE/signoff.txt`. The last line must read SIGNOFF PARTIAL (every item checked passed, or what failed stands in `signoff/pending` under `aon-SIZE`). The page "The regulator" lists the sizes and what each covers.

`make designs` copies the netlists and LEFs into `designs/`, and sign-off holds the committed copies equal to the ones just built. The Makefile runs the tool from `src/` of its own tree, so the copies that sign-off makes for planted faults run their own patched code.

## Cells

| cell | ports | content | size (um) |
|---|---|---|---|
| pass_pmos | S (VIN), D (VOUT), G (pass gate), B (well) | sg13_hv_pmos, 22 fingers of 5 um at L = 0.45 um, ntap1 ring | 23.94 x 10.64 |
| fb_divider | TOP, FB, VSS | two interleaved strings of 12 rhigh units (1 x 33.72 um), a dummy at each end, ptap1 ties | 56.06 x 41.31 |
| cap_cc | PLUS, MINUS | Cc, one cap_cmim of 46.49 um square (3.25 pF) | 47.69 x 50.83 |
| cap_out | PLUS, MINUS | output capacitor, two cap_cmim units of 57.68 um square (10.0 pF) | 118.56 x 62.02 |
| cap_cp | PLUS, MINUS | Cp of the accurate path, one cap_cmim of 35.97 um square (1.95 pF) | 37.17 x 40.31 |
| bias | VIN, VSS, IBIAS, VOUT, PB, PGA, VREF, VREFS | IBIAS diode, PMOS bias, the no-load bleed of 20 x IBIAS, and the power-up hold with the soft start of VREFS and the edge tracker; two rows of fingers, RSS and four cap_cmim | 460.07 x 78.91 |
| fast_path | VIN, VSS, PB, VREF, FB, PG | symmetrical OTA with a PMOS pair, mirrored outputs onto PG; ldo_aon feeds its VREF from VREFS | 111.29 x 20.42 |
| accurate_path | VIN, VSS, IBIAS, VREF, FB, PG, P | five-transistor preamplifier loaded by MNX, a replica of gm2's finger, and gm2 onto PG on its limit MNL, every current mirrored from its tail leg | 255.28 x 22.88 |
| ldo_aon | VIN, VOUT, VSS, VREF, IBIAS | the regulator: its circuits in one column east of a bus of Metal2 verticals, Cc, Cp and the output capacitor over the bias cell; the amplifiers drive PGA, which reaches PG through the rsil RBRK, the loop's break | 483.32 x 213.16 |

Sizes are the LEF figures of `signoff run signoff/aon.toml` on this tree. PLUS is the MIM top plate on TopMetal1, and MINUS the bottom plate on Metal5. The ports of the power stage are on Metal2, except B on Metal1; those of the amplifiers and the bias cell are on Metal3 at the west edge (the regulator's page, "Layout of the amplifiers and the bias cell"), and the top cell's labels on metal in the top cell itself (the same page, "The top cell").

The pass width comes from the PMOS table. One finger of 5 um carries 117.9 uA at mos_ss, 125 degC, VIN 1.8 V, VOUT 1.2 V and the gate at 0.2 V. So 2.4 mA (2 mA with 20 % to spare) needs 21 fingers, rounded up to an even 22, and the whole array carries 2.59 mA there. Cc and Cp are sized by the compensation ("The regulator", "Compensation"), and the on-chip output capacitor is a fixed 10 pF.

Source, drain and VOUT straps follow the SG13G2 Process Specification, section 2.15 (Maximum Current Densities): 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 0.3 mA a contact and 0.4 mA a Via1. The pass array's source and drain straps on Metal2 are 2.15 um wide, and its exits to the cell's edges 18.6 um (source) and 16.4 um (drain), against 1 um for 2 mA. Each finger's Metal1 strip carries at most 0.24 mA, below the 0.36 mA allowed for a narrow Metal1 line, and each strip lands on its strap with 4 Via1s (1.6 mA). The sizer sizes the top cell's VIN and VOUT straps on Metal3 from the largest load at 2 mA/um, never narrower than the 2 um buses (2 um for 2 mA, 2.5 um for 5 mA), and the generator lands each on the pass array with at least one Via2 for every 0.4 mA, Via1's figure taken for Via2's cut of the same size.

## Repository

| folder | content |
|---|---|
| src/suwldosizer | the package; `kit.py` alone names kit paths, devices, PCells, corners and layers |
| signoff | `aon.toml`, the locked limits, `pending` and the planted faults |
| designs | committed netlists and LEFs |
| specs | `aon_1v2.toml`, the specification of the always-on regulator |
| benches | the benches that signoff runs: decks `dc` (with its post script `oppoint.py`), `line`, `load`, `psrr`, `mc` and `step`, the command benches `loop.py`, `loopfb.py` and `powerup.py` (which runs the deck `powerup.sp`, a case that KLU stops again on the default solver, and the long form), and `blocks` for the sizer's comparison |
| doc | `design_review.rst`, the project's review table, `regulator.rst`, `gmid_tables.rst` and `budget.rst` |
| bench | the tables' benchmark (`make bench-tables`) and grid study (`make grid-study`) |
| tests | the tests, with inputs written here in `tests/cases/`, among them the specifications of the other sizes in `tests/cases/sizes/` |
