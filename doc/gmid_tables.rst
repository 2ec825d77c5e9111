gm/ID tables
============

The sizer reads the kit's devices from gm/ID tables rather than from a simulator. ``suwldosizer tables`` sweeps ``sg13_hv_nmos`` and ``sg13_hv_pmos`` in batch ngspice runs with the kit's PSP models and writes one table for each device::

    suwldosizer tables --kit ihp-sg13g2 --devices sg13_hv_nmos,sg13_hv_pmos --out build/gmid --plot

``make tables`` runs exactly this, and CI builds the tables from source with it. Tables are never committed. Two small tables for the tests, made by ``make test-tables`` on a few points of the same grid, are committed in ``tests/cases/gmid/``, and each names the command that made it in its ``generator`` field.

What a table holds
------------------

Each ``build/gmid/DEVICE.npz`` holds the axes, the kit's version string (the release heading of its changelog and a digest of the hv MOS model files), the command that made it, the device width, and eight quantities at every point of the grid. The quantities are PSP's own operating-point values of one device of W = 5 um and one finger.

.. list-table::
   :header-rows: 1

   * - key
     - content
   * - ``id``, ``gm``, ``gds``, ``gmb``
     - drain current and conductances (PSP's ``ids``, ``gm``, ``gds``, ``gmb``)
   * - ``cgg``, ``cgs``, ``cgd``
     - gate capacitances (PSP's ``cgg``, ``cgs``, ``cgd``; ``cgd`` is slightly negative in saturation)
   * - ``vt``
     - threshold voltage (PSP's ``vth``)
   * - ``corner``, ``temp``, ``l``, ``vsb``, ``vds``, ``vgs``
     - the axes, in the order of the quantities' dimensions

PSP reports both polarities as magnitudes, and so do the tables. For the PMOS, VGS and VDS are source-to-gate and source-to-drain voltages, and a positive VSB puts the well above the source. A negative VSB is forward bias in both devices.

The grid
--------

.. list-table::
   :header-rows: 1

   * - axis
     - points
   * - corner
     - mos_tt, mos_ss, mos_ff, mos_sf, mos_fs
   * - temp
     - -40, 27, 125 degC
   * - L
     - 0.45, 0.6, 0.8, 1, 1.5, 2, 3, 5, 10 um, and 0.4 um for the PMOS (each device's minimum)
   * - VSB
     - -0.4, -0.3, -0.2, -0.1, 0, 0.3, 0.6, 1.2, 1.8, 2.4 V
   * - VDS
     - 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9, 1.2, 1.5, 1.8, 2.4, 3.0, 3.6 V
   * - VGS
     - 0 to 3.6 V in steps of 20 mV

VSB reaches 0.4 V of forward bias for the body-driven pass device and 2.4 V of reverse bias for a PMOS pair at VIN 3.6 V. VDS is denser below 1 V, where gds changes fastest. The grid is chosen once, because CI and the designer must size from the same tables (DR3 in the review table).

The VGS step was chosen by holding ID/W at gm/ID of 5, 10, 15 and 20 V\ :sup:`-1` against a 5 mV sweep of the same device. The points were NMOS at L = 0.45 and 1 um and PMOS at L = 0.4 and 2 um, at mos_tt, 27 degC, VDS 0.6 V and VSB 0. The worst errors printed by ``make grid-study`` are listed below.

.. list-table::
   :header-rows: 1

   * - VGS step
     - 10 mV
     - 20 mV
     - 25 mV
     - 50 mV
   * - worst error of ID/W
     - 0.14 %
     - 0.45 %
     - 1.06 %
     - 4.25 %

We took 20 mV. It keeps the error below half a percent, well inside the models' own corner spread, at half the size and time of a 10 mV grid. ``test_twenty_millivolt_grid_against_five`` repeats the 20 mV comparison on every test run and fails above 1 %.

The same study holds the lookup between grid points against a sweep made exactly at the point asked for, at the same four values of gm/ID. Between two lengths (0.7, 1.25 and 4 um) ID/W is off by 0.63 % at most and gm/gds by 1.96 %. Between two VSB values (0.45 and -0.25 V) ID/W is off by 1.31 % at most. Between two VDS values near saturation the intrinsic gain is the least certain figure. At VDS 0.35 V gm/gds is off by 3.5 % (NMOS) and 6.0 % (PMOS), and at 0.675 V by 2.5 % and 3.3 %. A sizer that needs the gain to better than that takes VDS on a grid point.

Lookup
------

``suwldosizer.gmid.load(path)`` returns a table, and two calls read it.

.. code-block:: python

    from suwldosizer import gmid

    nmos = gmid.load("build/gmid/sg13_hv_nmos.npz")
    point = nmos.at_gm_id(15, corner="mos_ss", temp=125, l=1e-6, vds=0.6, vsb=0)
    point.id_w, point.gm_gds, point.ft, point.vgs
    nmos.at_vgs(0.8, corner="mos_tt", temp=27, l=1e-6, vds=0.6)

Both return ID/W (A/m), gm/ID, gm/gds, fT = gm/(2 pi Cgg), VT, gmb/gm and Cgg/W. ``at_vgs`` interpolates every quantity at a fixed VGS over temperature, L, VSB and VDS. ``at_gm_id`` inverts gm/ID at each grid node around the request and then blends the nodes, because at a fixed gm/ID the quantities hardly move with VT while at a fixed VGS they do. The inversion takes the branch from the peak of gm/ID towards strong inversion. The current, the gain, fT and Cgg/W are interpolated as logarithms, and L is weighed on a log scale. Corners are never interpolated. A request outside any axis, or a gm/ID outside the curve, fails with a message that names the axis and its range. Nothing is extrapolated.

Plots
-----

``--plot`` writes ``build/gmid/DEVICE.png``, with gm/ID against ID/W, gm/gds against gm/ID and fT against gm/ID for every L, at mos_tt, 27 degC, VDS 0.6 V and VSB 0.

Run time
--------

Each ngspice run covers one device, corner, temperature and length, with every VSB and VDS of the grid as 170 DC sweeps of VGS, and runs in its own folder on one thread. The 285 runs of both devices took 38 s on 8 cores (2 min 43 s of CPU) in a ``make tables`` run of the tree that brought the tables in. ngspice starts two OpenMP threads a run unless ``num_threads`` is set, and eight parallel runs then spun for 4 min 17 s. Every deck that the project runs therefore sets ``num_threads=1``.

``make bench-tables`` times one device's table against the same grid done one operating point per ngspice run. The second side would take days, so it is timed on 400 points spread evenly over the grid and scaled to the 4.15 million points of the table. On 8 workers the table took 18.2 s and the scaled single-point runs 24000 s, a ratio of 1320. On 2 workers (200 points sampled) the figures were 43.2 s and 86800 s, a ratio of 2010.
