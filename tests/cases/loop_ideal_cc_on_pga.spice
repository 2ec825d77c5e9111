* The loop of loop_ideal.spice with Cc wrongly on the PGA side of RBRK
* FB up drives PGA up through gm1, and PG up drives VOUT down through gm2, so the loop is negative.
.subckt ideal_loop VOUT VREF
G1 0 PGA VOUT VREF 16u
R1 PGA 0 10meg
XRBRK PGA PG 0 rsil w=1u l=4u b=0
C1 PG 0 1p
Cc PGA VOUT 5p
G2 VOUT 0 PG 0 100u
R2 VOUT 0 1meg
C2 VOUT 0 10p
.ends ideal_loop
