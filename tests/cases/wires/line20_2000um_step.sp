* line20 at 2000 um, met1, driven by a 1.5 kohm step (pin and sink 50% delays)
vin in 0 pwl(0 0 1p 1)
rd in n0 1500
r0 n0 n1 89.3
r1 n1 n2 89.3
r2 n2 n3 89.3
r3 n3 n4 89.3
r4 n4 n5 89.3
r5 n5 n6 89.3
r6 n6 n7 89.3
r7 n7 n8 89.3
r8 n8 n9 89.3
r9 n9 n10 89.3
r10 n10 n11 89.3
r11 n11 n12 89.3
r12 n12 n13 89.3
r13 n13 n14 89.3
r14 n14 n15 89.3
r15 n15 n16 89.3
r16 n16 n17 89.3
r17 n17 n18 89.3
r18 n18 n19 89.3
r19 n19 n20 89.3
c0 n0 0 4.24e-15
c1 n1 0 8.48e-15
c2 n2 0 8.48e-15
c3 n3 0 8.48e-15
c4 n4 0 8.48e-15
c5 n5 0 8.48e-15
c6 n6 0 8.48e-15
c7 n7 0 8.48e-15
c8 n8 0 8.48e-15
c9 n9 0 8.48e-15
c10 n10 0 8.48e-15
c11 n11 0 8.48e-15
c12 n12 0 8.48e-15
c13 n13 0 8.48e-15
c14 n14 0 8.48e-15
c15 n15 0 8.48e-15
c16 n16 0 8.48e-15
c17 n17 0 8.48e-15
c18 n18 0 8.48e-15
c19 n19 0 8.48e-15
c20 n20 0 4.24e-15
.tran 0.1p 3n
.meas tran tpin trig v(in) val=0.5 rise=1 targ v(n0) val=0.5 rise=1
.meas tran tsink trig v(in) val=0.5 rise=1 targ v(n20) val=0.5 rise=1
.end
