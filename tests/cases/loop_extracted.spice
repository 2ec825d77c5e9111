* A pass array, break and Cc typed in the form of Magic's RC extraction: nets in NET__* pieces joined by
* parasitic resistors, fingers whose source and drain are listed swapped, and RBRK between PGA and PG pieces.
.subckt ldo_aon VIN VOUT VSS VREF IBIAS
X0 VOUT__1 PG__1 VIN__1 VIN sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X1 VIN__2 PG__1 VOUT__1 VIN sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X2 VOUT__2 PG__2 VIN__2 VIN sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X3 VIN__3 PG__2 VOUT__2 VIN sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
Rw0 VIN VIN__1 0.05
Rw1 VIN__1 VIN__2 0.12
Rw2 VIN__2 VIN__3 0.12
Rw3 VOUT VOUT__1 0.05
Rw4 VOUT__1 VOUT__2 0.12
Rw5 PG PG__1 3.7
Rw6 PG__1 PG__2 3.7
Rw7 PG PG__3 1.2
Rw8 PGA PGA__1 2.5
Rw9 PGA__1 PGA__2 2.5
X10 PGA__2 PG__3 VSS rsil w=1u l=4u b=0
X11 PG__3 VOUT__2 cap_cmim w=57.68u l=57.68u
X12 PGA__1 DB VSS VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1.67u l=4u pre_layout=0
X13 PGA DC VIN VIN sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=5.11u l=4u pre_layout=0
C0 PG__1 VSS 12f
C1 PGA__1 VSS 3f
.ends ldo_aon
