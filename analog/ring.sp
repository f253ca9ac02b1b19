* Four-stage ring

* Phase map: r0 .. r7 rise in this order, 45 degrees apart.
*   stage 1  outp = r0  outn = r4
*   stage 2  outp = r5  outn = r1
*   stage 3  outp = r2  outn = r6
*   stage 4  outp = r7  outn = r3
* Stage 1 takes stage 4 crossed (inp = r3, inn = r7).

.subckt ring r0 r1 r2 r3 r4 r5 r6 r7 vring vss
X1 r3 r7 r0 r4 vring vss delaycell
X2 r0 r4 r5 r1 vring vss delaycell
X3 r5 r1 r2 r6 vring vss delaycell
X4 r2 r6 r7 r3 vring vss delaycell
.ends ring
