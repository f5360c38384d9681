* Estimated wire of one column line, for block benches of the column bottom
* Metal2 at 0.3 um, 400 um long: one 9 Ohm, 5 fF segment per 25 um pixel pitch, and
* 10 fF at the bottom for the route into the column bottom. Tap t0 is the pixel nearest
* the bottom, so t15 is the far end.
.subckt line_wire bottom t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
cbottom bottom 0 10f
r0  bottom t0  9
r1  t0  t1  9
r2  t1  t2  9
r3  t2  t3  9
r4  t3  t4  9
r5  t4  t5  9
r6  t5  t6  9
r7  t6  t7  9
r8  t7  t8  9
r9  t8  t9  9
r10 t9  t10 9
r11 t10 t11 9
r12 t11 t12 9
r13 t12 t13 9
r14 t13 t14 9
r15 t14 t15 9
c0  t0  0 5f
c1  t1  0 5f
c2  t2  0 5f
c3  t3  0 5f
c4  t4  0 5f
c5  t5  0 5f
c6  t6  0 5f
c7  t7  0 5f
c8  t8  0 5f
c9  t9  0 5f
c10 t10 0 5f
c11 t11 0 5f
c12 t12 0 5f
c13 t13 0 5f
c14 t14 0 5f
c15 t15 0 5f
.ends line_wire
