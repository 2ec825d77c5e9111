* A small regulator typed in the form of Magic's RC extraction, with RBRK in the middle of the top's
* devices: the amplifier's transistors draw their mismatch before it, the pass device and the divider after it.
.subckt ldo_aon VIN VOUT VSS VREF IBIAS
X0 IBIAS IBIAS VSS__1 VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=2u pre_layout=0
X1 TAIL IBIAS VSS__1 VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=2u pre_layout=0
X2 D1 FB TAIL VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=1u pre_layout=0
X3 PGA__1 VREF TAIL VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=1u pre_layout=0
X4 D1 D1 VIN__1 VIN sg13_hv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=2u pre_layout=0
X5 PGA__1 D1 VIN__1 VIN sg13_hv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=2u pre_layout=0
Rw0 VIN VIN__1 0.05
Rw1 VSS VSS__1 0.05
Rw2 PGA PGA__1 2.5
Rw3 PG PG__1 3.7
X6 PGA PG__1 VSS rsil w=1u l=4u b=0
X7 VOUT__1 PG__1 VIN__1 VIN sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=20u l=0.45u pre_layout=0
Rw4 VOUT VOUT__1 0.05
X8 VOUT FB VSS rhigh w=0.5u l=10u b=0
X9 FB VSS__1 VSS rhigh w=0.5u l=10u b=0
C0 PG__1 VSS 12f
.ends ldo_aon
